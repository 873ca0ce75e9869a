settled residue for the start-up bench: the same input and corner from a biased operating point, five conversions
.include ../cells/mdac_stage.spice
.include stage_bench.inc

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* input +0.4 V differential around 0.4 V, as in the start-up deck
vinp vinp_src 0 0.6
rinp vinp_src VINP 50
vinn vinn_src 0 0.2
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

.options reltol=1e-4

.control
save v(VOUTP) v(VOUTN) v(xdut.xcore.vcmo) v(xdut.xcore.vcmi) v(xdut.pgp) v(xdut.pgn)
+ v(xdut.ngp) v(xdut.ngn) v(xdut.xcore.xota.ctl)
tran 200p 550n
let vout = v(VOUTP) - v(VOUTN)
let vcmo = v(xdut.xcore.vcmo)
let vcmi = v(xdut.xcore.vcmi)
let booster_n_cm = (v(xdut.pgp) + v(xdut.pgn)) / 2
let booster_p_cm = (v(xdut.ngp) + v(xdut.ngn)) / 2
let ctl = v(xdut.xcore.xota.ctl)
let outcm = (v(VOUTP) + v(VOUTN)) / 2
set wr_vecnames
set wr_singlescale
wrdata startup_reference.txt vout vcmo vcmi booster_n_cm booster_p_cm ctl outcm
.endc
.end
