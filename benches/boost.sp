booster loops of the stage in the amplify configuration, two probes at each booster's outputs
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb voutp voutn voutp voutn pbc
+ bnp bnn pgp pgn bpp bpn ngp ngn mdac_core

* probes: series voltage from each booster output to the cascode gate it drives, current into the gate
vgp pgp bnp dc 0 ac 0
vgn pgn bnn dc 0 ac 0
igp 0 pgp dc 0 ac 0
ign 0 pgn dc 0 ac 0
vhp ngp bpp dc 0 ac 0
vhn ngn bpn dc 0 ac 0
ihp 0 ngp dc 0 ac 0
ihn 0 ngn dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale

op
let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
if unsettled gt 1e-6
  echo Error: the operating point did not settle
end

* levels: output CM, folding nodes and cascode sources (booster inputs), cascode gates
let outcm_mv = ((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) * 1e3
let fold_p = v(xdut.xota.fp)
let fold_n = v(xdut.xota.fn)
let source_p = v(xdut.xota.sp)
let source_n = v(xdut.xota.sn)
let pgate_p = v(pgp)
let pgate_n = v(pgn)
let ngate_p = v(ngp)
let ngate_n = v(ngn)
let vrp = v(xdut.vrp)
let vrn = v(xdut.vrn)
print outcm_mv fold_p fold_n source_p source_n pgate_p pgate_n ngate_p ngate_n vrp vrn

* booster_n, antiphase then in phase
foreach injphase 180 0
  if $injphase = 180
    set mode = dm
  else
    set mode = cm
  end
  alter @vgn[acphase] = $injphase
  alter @ign[acphase] = $injphase
  alter @igp[acmag] = 0
  alter @ign[acmag] = 0
  alter @vgp[acmag] = 1
  alter @vgn[acmag] = 1
  ac dec 40 1k 10g
  let ap = v(bnp)
  let an = v(bnn)
  let bp = v(pgp)
  let bn = v(pgn)
  let iap = i(vgp)
  let ian = i(vgn)
  wrdata n_{$mode}_v.txt ap an bp bn iap ian
  alter @vgp[acmag] = 0
  alter @vgn[acmag] = 0
  alter @igp[acmag] = 1
  alter @ign[acmag] = 1
  ac dec 40 1k 10g
  let ap = v(bnp)
  let an = v(bnn)
  let bp = v(pgp)
  let bn = v(pgn)
  let iap = i(vgp)
  let ian = i(vgn)
  wrdata n_{$mode}_i.txt ap an bp bn iap ian
end
alter @igp[acmag] = 0
alter @ign[acmag] = 0

* booster_p, antiphase then in phase
foreach injphase 180 0
  if $injphase = 180
    set mode = dm
  else
    set mode = cm
  end
  alter @vhn[acphase] = $injphase
  alter @ihn[acphase] = $injphase
  alter @ihp[acmag] = 0
  alter @ihn[acmag] = 0
  alter @vhp[acmag] = 1
  alter @vhn[acmag] = 1
  ac dec 40 1k 10g
  let ap = v(bpp)
  let an = v(bpn)
  let bp = v(ngp)
  let bn = v(ngn)
  let iap = i(vhp)
  let ian = i(vhn)
  wrdata p_{$mode}_v.txt ap an bp bn iap ian
  alter @vhp[acmag] = 0
  alter @vhn[acmag] = 0
  alter @ihp[acmag] = 1
  alter @ihn[acmag] = 1
  ac dec 40 1k 10g
  let ap = v(bpp)
  let an = v(bpn)
  let bp = v(ngp)
  let bn = v(ngn)
  let iap = i(vhp)
  let ian = i(vhn)
  wrdata p_{$mode}_i.txt ap an bp bn iap ian
end
.endc
.end
