charge on the CMFB's Cc after 40 conversions of the whole stage: the hold offsets of benches/amplify.inc
.include ../../cells/mdac_stage.spice
.include ../stage_bench.inc

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* input alternating between +0.45 V and -0.45 V differential, as in cmshift
vinp vinp_src 0 pulse(0.625 0.175 119.9n 0.2n 0.2n 99.8n 200n)
rinp vinp_src VINP 50
vinn vinn_src 0 pulse(0.175 0.625 119.9n 0.2n 0.2n 99.8n 200n)
rinn vinn_src VINN 50
vpadp padp_src 0 0.4
rpadp padp_src PADP 50
vpadn padn_src 0 0.4
rpadn padn_src PADN 50
vtest test_src 0 0
rtest test_src TEST 50
vforce force_src 0 0
rforce force_src FORCE 50
vfval fval_src 0 0
rfval fval_src FVAL 50

vp1 p1_src 0 pulse({vdd} 0 97.4n 0.2n 0.2n 49.8n 100n)
rp1 p1_src P1 50
vp1e p1e_src 0 pulse({vdd} 0 96.9n 0.2n 0.2n 50.3n 100n)
rp1e p1e_src P1E 50
vp2 p2_src 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 44.8n 100n)
rp2 p2_src P2 50

.control
save v(xdut.xcore.vcmo) v(xdut.xcore.nbot) v(xdut.xcore.xota.ctl) v(VOUTP) v(VOUTN)
tran 50p 4050n

* Cc's voltage beyond nbot - VCMO, which the AC benches add as hold_amplify and hold_sampling; the mean
* of the last two conversions, one of each input sign
let outcm = (v(VOUTP) + v(VOUTN)) / 2
let hold = v(xdut.xcore.xota.ctl) - outcm - v(xdut.xcore.nbot) + v(xdut.xcore.vcmo)
let cm = outcm - v(xdut.xcore.vcmo)
meas tran amplify_last find hold at=4044n
meas tran amplify_before find hold at=3944n
meas tran sampling_last find hold at=3995n
meas tran sampling_before find hold at=3895n
meas tran cm_amplify_last find cm at=4044n
meas tran cm_amplify_before find cm at=3944n
meas tran cm_sampling_last find cm at=3995n
meas tran cm_sampling_before find cm at=3895n
meas tran amplify_early find hold at=1044n
let hold_amplify_mv = 500 * (amplify_last + amplify_before)
let hold_sampling_mv = 500 * (sampling_last + sampling_before)
let outcm_amplify_mv = 500 * (cm_amplify_last + cm_amplify_before)
let outcm_sampling_mv = 500 * (cm_sampling_last + cm_sampling_before)
let drift_last_30_mv = 1e3 * (amplify_last - amplify_early)
print hold_amplify_mv hold_sampling_mv outcm_amplify_mv outcm_sampling_mv drift_last_30_mv
.endc
.end
