over-range near the decision point: conversions at +/-2, +/-6 and +/-11 mV, then +/-11 and +/-12 mV forced to the wrong decision
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.include ramp_stage.inc

* a warm-up conversion at -0.2 V, then +2, -2, +6, -6, +11 and -11 mV around 0.4 V decided by the
* comparator, then +11, -11, +12 and -12 mV forced against their sign. Each input changes 20 ns into its
* period, and every point follows a decision of the other sign, so that whatever the comparator or the
* stage keeps of the last conversion works against it.
vinp vinp_src 0 pwl(0 0.3000
+ 120n 0.3000 120.2n 0.4010
+ 220n 0.4010 220.2n 0.3990
+ 320n 0.3990 320.2n 0.4030
+ 420n 0.4030 420.2n 0.3970
+ 520n 0.3970 520.2n 0.4055
+ 620n 0.4055 620.2n 0.3945
+ 720n 0.3945 720.2n 0.4055
+ 820n 0.4055 820.2n 0.3945
+ 920n 0.3945 920.2n 0.4060
+ 1020n 0.4060 1020.2n 0.3940)
vinn vinn_src 0 pwl(0 0.5000
+ 120n 0.5000 120.2n 0.3990
+ 220n 0.3990 220.2n 0.4010
+ 320n 0.4010 320.2n 0.3970
+ 420n 0.3970 420.2n 0.4030
+ 520n 0.4030 520.2n 0.3945
+ 620n 0.3945 620.2n 0.4055
+ 720n 0.4055 720.2n 0.3945
+ 820n 0.3945 820.2n 0.4055
+ 920n 0.4055 920.2n 0.3940
+ 1020n 0.3940 1020.2n 0.4060)

* Forced decisions, FVAL low for a positive input and high for a negative one. FORCE and FVAL change
* with the input, 80 ns before the P2 edge that captures them, and FORCE rises after the last unforced
* conversion has been captured at 700 ns.
vforce force_src 0 pwl(0 0 720n 0 720.2n {vdd})
vfval fval_src 0 pwl(0 0 820n 0 820.2n {vdd} 920n {vdd} 920.2n 0 1020n 0 1020.2n {vdd})

.control
save v(VINP) v(VINN) v(DOUT) v(VDD) v(LOADP) v(LOADN) v(VOUTP) v(VOUTN)
* 200 ps moves the stage's output by 2 uV or less against 100 ps (tt, one mismatch sample)
tran 200p 1160n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vres = v(LOADP) - v(LOADN)
let vout = v(VOUTP) - v(VOUTN)
set wr_vecnames
set wr_singlescale
wrdata overrange.txt vin dec vres vout
.endc
.end
