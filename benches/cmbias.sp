CMBIAS override: 25 conversions with the pin open, then driven at the open VCMO plus and minus 50 mV through 50 ohm
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.options reltol=1e-4

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* tester drive on CMBIAS, beside the 2 pF pad of the surroundings
* The source is held off the pin by 1e12 ohm for the open run. The control section then sets its level
* and 50 ohm of source impedance, as for the other bench sources. The drive is on from the operating
* point, as a tester sets it before converting, and the servo of the surroundings puts the CMFB control
* node where the running CMFB holds it with the pin open. With the pin driven the CMFB takes many
* conversions to its own level at ss_cold, so each run has 25 and the output CM is read in the last.
vdrive drive_src 0 0.65
rdrive drive_src CMBIAS 1e12

* input +0.45, -0.45, +0.1, -0.1, +0.016 and -0.016 V differential around 0.4 V, repeated: both
* decisions, large residues of both signs, and the two points nearest the threshold; each changes
* 20 ns into its period
vinp vinp_src 0 pwl(0 0.392 20n 0.392 20.2n 0.625 120n 0.625 120.2n 0.175 220n 0.175 220.2n 0.45
+ 320n 0.45 320.2n 0.35 420n 0.35 420.2n 0.408 520n 0.408 520.2n 0.392 600n 0.392) r=0
rinp vinp_src VINP 50
vinn vinn_src 0 pwl(0 0.408 20n 0.408 20.2n 0.175 120n 0.175 120.2n 0.625 220n 0.625 220.2n 0.35
+ 320n 0.35 320.2n 0.45 420n 0.45 420.2n 0.392 520n 0.392 520.2n 0.408 600n 0.408) r=0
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
save v(VINP) v(VINN) v(DOUT) v(VDD) v(VOUTP) v(VOUTN) v(CMBIAS) v(xdut.xcore.vcmo) v(xdut.xcore.vcmi)
set wr_vecnames
set wr_singlescale

* pin open
tran 200p 2550n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vout = v(VOUTP) - v(VOUTN)
let outcm = (v(VOUTP) + v(VOUTN)) / 2
let cmbias = v(CMBIAS)
let vcmo = v(xdut.xcore.vcmo)
let vcmi = v(xdut.xcore.vcmi)
wrdata cmbias_open.txt vin dec vout outcm cmbias vcmo vcmi
let vcmo_open_v = vcmo[0]
let drive_up_v = vcmo_open_v + 0.05
let drive_down_v = vcmo_open_v - 0.05
print vcmo_open_v drive_up_v drive_down_v
set drive_down = "$&drive_down_v"

* driven 50 mV above
alter rdrive = 50
alter vdrive = $&drive_up_v
tran 200p 2550n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vout = v(VOUTP) - v(VOUTN)
let outcm = (v(VOUTP) + v(VOUTN)) / 2
let cmbias = v(CMBIAS)
let vcmo = v(xdut.xcore.vcmo)
let vcmi = v(xdut.xcore.vcmi)
wrdata cmbias_up.txt vin dec vout outcm cmbias vcmo vcmi

* driven 50 mV below
alter vdrive = $drive_down
tran 200p 2550n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vout = v(VOUTP) - v(VOUTN)
let outcm = (v(VOUTP) + v(VOUTN)) / 2
let cmbias = v(CMBIAS)
let vcmo = v(xdut.xcore.vcmo)
let vcmi = v(xdut.xcore.vcmi)
wrdata cmbias_down.txt vin dec vout outcm cmbias vcmo vcmi
.endc
.end
