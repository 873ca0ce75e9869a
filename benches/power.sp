average power of the stage over ten whole conversions after two of warm-up, from VDD, IBIAS and the references
.include ../cells/mdac_stage.spice
.include stage_bench.inc

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* input alternating between +0.3 V and -0.3 V differential, so both references and decisions work
vinp vinp_src 0 pulse(0.55 0.25 119.9n 0.2n 0.2n 99.8n 200n)
rinp vinp_src VINP 50
vinn vinn_src 0 pulse(0.25 0.55 119.9n 0.2n 0.2n 99.8n 200n)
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
save i(vdd) i(vrefp) i(vrefn) v(REFP) v(REFN) v(IBIAS) v(VDD)
tran 100p 1300n
let p_vdd = -v(VDD) * i(vdd)
let p_ref = -v(REFP) * i(vrefp) - v(REFN) * i(vrefn)
let p_bias = v(IBIAS) * 20e-6
meas tran vdd_w avg p_vdd from=300n to=1300n
meas tran ref_w avg p_ref from=300n to=1300n
meas tran bias_w avg p_bias from=300n to=1300n
let total_mw = (vdd_w + ref_w + bias_w) * 1e3
let vdd_mw = vdd_w * 1e3
let reference_mw = ref_w * 1e3
let ibias_mw = bias_w * 1e3
print total_mw vdd_mw reference_mw ibias_mw
.endc
.end
