DC gain of the OTA in the stage's amplify setting, outputs at the output common mode
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb voutp voutn voutp voutn pbc
+ pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

.control
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
op
let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
if unsettled gt 1e-6
  echo Error: the operating point did not settle
end

* levels: output CM, folding nodes, cascode sources, cascode gates (booster outputs), CMFB control
let out_cm = (v(voutp) + v(voutn)) / 2
let outcm_mv = (out_cm - v(xdut.vcmo)) * 1e3
let out_diff_mv = (v(voutp) - v(voutn)) * 1e3
let fold_p = v(xdut.xota.fp)
let fold_n = v(xdut.xota.fn)
let source_p = v(xdut.xota.sp)
let source_n = v(xdut.xota.sn)
let pgate_p = v(pgp)
let pgate_n = v(pgn)
let ngate_p = v(ngp)
let ngate_n = v(ngn)
let ctl = v(xdut.xota.ctl)
let vcmo = v(xdut.vcmo)
let vcmi = v(xdut.vcmi)
let vrp = v(xdut.vrp)
let vrn = v(xdut.vrn)
let supply_ua = -i(vdd) * 1e6
print out_cm outcm_mv out_diff_mv fold_p fold_n source_p source_n pgate_p pgate_n ngate_p ngate_n ctl vcmo vcmi vrp vrn supply_ua
ac lin 1 10 10
let gain = (v(voutp) - v(voutn)) / (v(xdut.xn) - v(xdut.xp))
let dc_gain_db = db(gain)
let gain_phase_deg = ph(gain) * 180 / pi
print dc_gain_db gain_phase_deg
.endc
.end
