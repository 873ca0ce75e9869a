start-up of the whole stage from zero: supply and IBIAS ramp over 1 us with the clocks running, then 25 conversions
.include ../cells/mdac_stage.spice
.include nextstage.inc

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* supply ramp
* Nothing else reaches an inner node: no servo on the CMFB control node, no .ic or .nodeset, and the
* transient starts from zero with uic. IBIAS comes from a bench supply of its own.
vdd VDD 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})
ibias vbench IBIAS pwl(0 0 1u 20u)
cibias IBIAS 0 1p
vramp ramp 0 pwl(0 0 1u 1)

* references and input follow the ramp, through 50 ohm
* The input is +0.4 V differential around 0.4 V: D = 1 and a residue of +0.285 V.
brefp refp_src 0 v = 0.65 * v(ramp)
rrefp refp_src REFP 50
brefn refn_src 0 v = 0.15 * v(ramp)
rrefn refn_src REFN 50
binp vinp_src 0 v = 0.6 * v(ramp)
rinp vinp_src VINP 50
binn vinn_src 0 v = 0.2 * v(ramp)
rinn vinn_src VINN 50
bpadp padp_src 0 v = 0.4 * v(ramp)
rpadp padp_src PADP 50
bpadn padn_src 0 v = 0.4 * v(ramp)
rpadn padn_src PADN 50
vtest test_src 0 0
rtest test_src TEST 50
vforce force_src 0 0
rforce force_src FORCE 50
vfval fval_src 0 0
rfval fval_src FVAL 50

* pads: CMBIAS left open on 2 pF, DOUT on its pad wiring
ccmbias CMBIAS 0 2p
cdout DOUT 0 50f

* clocks through 50 ohm, 200 ps edges, high level at the ramping supply: P2 0 to 45 ns, P1 47.5 to
* 97.5 ns, P1E falls at 97 ns, as in the other stage benches
vu1 u1 0 pulse(1 0 97.4n 0.2n 0.2n 49.8n 100n)
vu1e u1e 0 pulse(1 0 96.9n 0.2n 0.2n 50.3n 100n)
vu2 u2 0 pulse(0 1 99.9n 0.2n 0.2n 44.8n 100n)
bp1 p1_src 0 v = v(VDD) * v(u1)
rp1 p1_src P1 50
bp1e p1e_src 0 v = v(VDD) * v(u1e)
rp1e p1e_src P1E 50
bp2 p2_src 0 v = v(VDD) * v(u2)
rp2 p2_src P2 50

.options reltol=1e-4

.control
save v(VDD) v(VOUTP) v(VOUTN) v(xdut.xcore.vcmo) v(xdut.xcore.vcmi) v(xdut.pgp) v(xdut.pgn)
+ v(xdut.ngp) v(xdut.ngn) v(xdut.xcore.xota.ctl)
tran 200p 3450n uic
let vout = v(VOUTP) - v(VOUTN)
let vcmo = v(xdut.xcore.vcmo)
let vcmi = v(xdut.xcore.vcmi)
let booster_n_cm = (v(xdut.pgp) + v(xdut.pgn)) / 2
let booster_p_cm = (v(xdut.ngp) + v(xdut.ngn)) / 2
let ctl = v(xdut.xcore.xota.ctl)
let outcm = (v(VOUTP) + v(VOUTN)) / 2
set wr_vecnames
set wr_singlescale
wrdata startup.txt vout vcmo vcmi booster_n_cm booster_p_cm ctl outcm
.endc
.end
