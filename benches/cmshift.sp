common-mode levels of the whole stage over five conversions: VCMO and the output CM in both phases
.include ../cells/mdac_stage.spice
.include stage_bench.inc

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* input alternating between +0.45 V and -0.45 V differential: large residues of both signs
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

* clocks through 50 ohm, 200 ps edges, 100 ns conversions: P2 0 to 45 ns, P1 47.5 to 97.5 ns, P1E falls at
* 97 ns. The run starts in the sampling phase, so that the operating point puts the top plates at VCMI.
vp1 p1_src 0 pulse({vdd} 0 97.4n 0.2n 0.2n 49.8n 100n)
rp1 p1_src P1 50
vp1e p1e_src 0 pulse({vdd} 0 96.9n 0.2n 0.2n 50.3n 100n)
rp1e p1e_src P1E 50
vp2 p2_src 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 44.8n 100n)
rp2 p2_src P2 50

.control
save v(xdut.xcore.vcmo) v(VOUTP) v(VOUTN)
* 100 ps moves the drift by under 0.1 mV against 50 ps (runs/ci_times.md)
tran 100p 550n
let vcmo = v(xdut.xcore.vcmo)
let outcm = (v(VOUTP) + v(VOUTN)) / 2 - vcmo
meas tran vcmo_high max vcmo from=50n to=550n
meas tran vcmo_low min vcmo from=50n to=550n
meas tran vcmo_start find vcmo at=50n
let vcmo_drift_mv = 1e3 * max(vcmo_high - vcmo_start, vcmo_start - vcmo_low)
* output CM against VCMO at the end of a sampling phase and at the end of an amplify phase
meas tran cm_sampling find outcm at=495n
meas tran cm_amplify find outcm at=544n
let outcm_sampling_mv = 1e3 * cm_sampling
let outcm_amplify_mv = 1e3 * cm_amplify
let vcmo_v = vcmo_start
print vcmo_drift_mv outcm_sampling_mv outcm_amplify_mv vcmo_v
.endc
.end
