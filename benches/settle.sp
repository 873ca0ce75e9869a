settling of the residue after a full-scale step, one conversion per polarity, P2 held 500 ns
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.options reltol=1e-5 vntol=1e-7 method=gear

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* input +0.5 V differential for the first conversion, -0.5 V for the second, around 0.4 V
vinp vinp_src 0 pwl(0 0.65 630n 0.65 630.2n 0.15)
rinp vinp_src VINP 50
vinn vinn_src 0 pwl(0 0.15 630n 0.15 630.2n 0.65)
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

* clocks through 50 ohm, 200 ps edges: sample until 97.5 ns (from the operating point, which puts the top
* plates at VCMI), amplify from 100 ns for 510 ns, then sample 657.5 to 707.5 ns and amplify from 710 ns
vp1 p1_src 0 pwl(0 {vdd} 97.4n {vdd} 97.6n 0 657.4n 0 657.6n {vdd} 707.4n {vdd} 707.6n 0)
rp1 p1_src P1 50
vp1e p1e_src 0 pwl(0 {vdd} 96.9n {vdd} 97.1n 0 657.4n 0 657.6n {vdd} 706.9n {vdd} 707.1n 0)
rp1e p1e_src P1E 50
vp2 p2_src 0 pwl(0 0 99.9n 0 100.1n {vdd} 609.9n {vdd} 610.1n 0 709.9n 0 710.1n {vdd})
rp2 p2_src P2 50

.control
save v(VOUTP) v(VOUTN) v(DOUT) i(vdd) v(xdut.xcore.xp) v(xdut.xcore.xn) v(xdut.xcore.xota.fp)
+ v(xdut.xcore.xota.fn) v(xdut.xcore.xota.sp) v(xdut.xcore.xota.sn) v(xdut.pgp)
+ v(xdut.pgn) v(xdut.ngp) v(xdut.ngn)
tran 50p 1215n
let vout = v(VOUTP) - v(VOUTN)
set wr_vecnames
set wr_singlescale
wrdata settle.txt vout
meas tran dout_first find v(DOUT) at=300n
meas tran dout_second find v(DOUT) at=900n
meas tran idd avg i(vdd) from=100n to=145n
let supply_ua = -idd*1e6
print supply_ua

* levels through both steps: folding nodes and cascode sources at their extremes, booster outputs
meas tran fold_p_min min v(xdut.xcore.xota.fp) from=100n to=1215n
meas tran fold_n_min min v(xdut.xcore.xota.fn) from=100n to=1215n
meas tran source_p_max max v(xdut.xcore.xota.sp) from=100n to=1215n
meas tran source_n_max max v(xdut.xcore.xota.sn) from=100n to=1215n
meas tran pgate_p_min min v(xdut.pgp) from=100n to=1215n
meas tran pgate_n_min min v(xdut.pgn) from=100n to=1215n
meas tran ngate_p_max max v(xdut.ngp) from=100n to=1215n
meas tran ngate_n_max max v(xdut.ngn) from=100n to=1215n
let booster_n_cm = (v(xdut.pgp) + v(xdut.pgn)) / 2
let booster_p_cm = (v(xdut.ngp) + v(xdut.ngn)) / 2
meas tran booster_n_cm_v find booster_n_cm at=600n
meas tran booster_p_cm_v find booster_p_cm at=600n
.endc
.end
