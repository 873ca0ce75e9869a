model bench: one full-scale residue step, P2 held 250 ns
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.options reltol=1e-5 vntol=1e-7 method=gear

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* +0.5 V differential around 0.4 V, a residue of +0.475 V
vinp vinp_src 0 0.65
rinp vinp_src VINP 50
vinn vinn_src 0 0.15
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

* clocks through 50 ohm, 200 ps edges: sample until 97.5 ns, then amplify from 100 ns
vp1 p1_src 0 pwl(0 {vdd} 97.4n {vdd} 97.6n 0)
rp1 p1_src P1 50
vp1e p1e_src 0 pwl(0 {vdd} 96.9n {vdd} 97.1n 0)
rp1e p1e_src P1E 50
vp2 p2_src 0 pwl(0 0 99.9n 0 100.1n {vdd})
rp2 p2_src P2 50

.control
save v(VOUTP) v(VOUTN)
tran 50p 350n
let vout = v(VOUTP) - v(VOUTN)
set wr_vecnames
set wr_singlescale
wrdata model_step.txt vout
.endc
.end
