differential loop of the stage in the amplify configuration, two probes in antiphase at the OTA outputs
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb otap otan voutp voutn pbc
+ pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

* probes: series voltage from the OTA output to the rest of the output net, current into the rest
vinjp voutp otap dc 0 ac 0
vinjn voutn otan dc 0 ac 0
iinjp 0 voutp dc 0 ac 0
iinjn 0 voutn dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
alter @vinjn[acphase] = 180
alter @iinjn[acphase] = 180

* levels at the operating point
op
let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
if unsettled gt 1e-6
  echo Error: the operating point did not settle
end
let out_cm = (v(voutp) + v(voutn)) / 2
let outcm_mv = (out_cm - v(xdut.vcmo)) * 1e3
let fold_p = v(xdut.xota.fp)
let source_p = v(xdut.xota.sp)
let pgate_p = v(pgp)
let ngate_p = v(ngp)
print out_cm outcm_mv fold_p source_p pgate_p ngate_p

alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 40 1k 10g
let ap = v(otap)
let an = v(otan)
let bp = v(voutp)
let bn = v(voutn)
let iap = i(vinjp)
let ian = i(vinjn)
wrdata loop_v.txt ap an bp bn iap ian

alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 40 1k 10g
let ap = v(otap)
let an = v(otan)
let bp = v(voutp)
let bn = v(voutn)
let iap = i(vinjp)
let ian = i(vinjn)
wrdata loop_i.txt ap an bp bn iap ian
.endc
.end
