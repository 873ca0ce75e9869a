over-range near the decision point: conversions at +/-2, +/-6 and +/-11 mV through the whole stage
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.include ramp_stage.inc

* a warm-up conversion at -0.2 V, then +2, -2, +6, -6, +11 and -11 mV around 0.4 V, each changing 20 ns
* into its period. Every point follows a decision of the other sign, so that whatever the comparator
* or the stage keeps of the last conversion works against it.
vinp vinp_src 0 pwl(0 0.3000
+ 120n 0.3000 120.2n 0.4010
+ 220n 0.4010 220.2n 0.3990
+ 320n 0.3990 320.2n 0.4030
+ 420n 0.4030 420.2n 0.3970
+ 520n 0.3970 520.2n 0.4055
+ 620n 0.4055 620.2n 0.3945)
vinn vinn_src 0 pwl(0 0.5000
+ 120n 0.5000 120.2n 0.3990
+ 220n 0.3990 220.2n 0.4010
+ 320n 0.4010 320.2n 0.3970
+ 420n 0.3970 420.2n 0.4030
+ 520n 0.4030 520.2n 0.3945
+ 620n 0.3945 620.2n 0.4055)

.control
save v(VINP) v(VINN) v(DOUT) v(VDD) v(LOADP) v(LOADN) v(VOUTP) v(VOUTN)
* 200 ps moves the stage's output by 2 uV or less against 100 ps (tt, one mismatch sample)
tran 200p 760n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vres = v(LOADP) - v(LOADN)
let vout = v(VOUTP) - v(VOUTN)
set wr_vecnames
set wr_singlescale
wrdata overrange.txt vin dec vres vout
.endc
.end
