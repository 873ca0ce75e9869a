32-point ramp through the whole stage: decisions, the stage's output and the residue held by a next-stage switch
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.include ramp_stage.inc

* a warm-up conversion at +0.2 V, then 16 points a side from -490 to -16 mV and from +16 to +490 mV
* (steps of 31.6 mV), around 0.4 V; each changes 20 ns into its period, while the switches are open
vinp vinp_src 0 pwl(0 0.5000
+ 120n 0.5000 120.2n 0.1550
+ 220n 0.1550 220.2n 0.1708
+ 320n 0.1708 320.2n 0.1866
+ 420n 0.1866 420.2n 0.2024
+ 520n 0.2024 520.2n 0.2182
+ 620n 0.2182 620.2n 0.2340
+ 720n 0.2340 720.2n 0.2498
+ 820n 0.2498 820.2n 0.2656
+ 920n 0.2656 920.2n 0.2814
+ 1020n 0.2814 1020.2n 0.2972
+ 1120n 0.2972 1120.2n 0.3130
+ 1220n 0.3130 1220.2n 0.3288
+ 1320n 0.3288 1320.2n 0.3446
+ 1420n 0.3446 1420.2n 0.3604
+ 1520n 0.3604 1520.2n 0.3762
+ 1620n 0.3762 1620.2n 0.3920
+ 1720n 0.3920 1720.2n 0.4080
+ 1820n 0.4080 1820.2n 0.4238
+ 1920n 0.4238 1920.2n 0.4396
+ 2020n 0.4396 2020.2n 0.4554
+ 2120n 0.4554 2120.2n 0.4712
+ 2220n 0.4712 2220.2n 0.4870
+ 2320n 0.4870 2320.2n 0.5028
+ 2420n 0.5028 2420.2n 0.5186
+ 2520n 0.5186 2520.2n 0.5344
+ 2620n 0.5344 2620.2n 0.5502
+ 2720n 0.5502 2720.2n 0.5660
+ 2820n 0.5660 2820.2n 0.5818
+ 2920n 0.5818 2920.2n 0.5976
+ 3020n 0.5976 3020.2n 0.6134
+ 3120n 0.6134 3120.2n 0.6292
+ 3220n 0.6292 3220.2n 0.6450)
vinn vinn_src 0 pwl(0 0.3000
+ 120n 0.3000 120.2n 0.6450
+ 220n 0.6450 220.2n 0.6292
+ 320n 0.6292 320.2n 0.6134
+ 420n 0.6134 420.2n 0.5976
+ 520n 0.5976 520.2n 0.5818
+ 620n 0.5818 620.2n 0.5660
+ 720n 0.5660 720.2n 0.5502
+ 820n 0.5502 820.2n 0.5344
+ 920n 0.5344 920.2n 0.5186
+ 1020n 0.5186 1020.2n 0.5028
+ 1120n 0.5028 1120.2n 0.4870
+ 1220n 0.4870 1220.2n 0.4712
+ 1320n 0.4712 1320.2n 0.4554
+ 1420n 0.4554 1420.2n 0.4396
+ 1520n 0.4396 1520.2n 0.4238
+ 1620n 0.4238 1620.2n 0.4080
+ 1720n 0.4080 1720.2n 0.3920
+ 1820n 0.3920 1820.2n 0.3762
+ 1920n 0.3762 1920.2n 0.3604
+ 2020n 0.3604 2020.2n 0.3446
+ 2120n 0.3446 2120.2n 0.3288
+ 2220n 0.3288 2220.2n 0.3130
+ 2320n 0.3130 2320.2n 0.2972
+ 2420n 0.2972 2420.2n 0.2814
+ 2520n 0.2814 2520.2n 0.2656
+ 2620n 0.2656 2620.2n 0.2498
+ 2720n 0.2498 2720.2n 0.2340
+ 2820n 0.2340 2820.2n 0.2182
+ 2920n 0.2182 2920.2n 0.2024
+ 3020n 0.2024 3020.2n 0.1866
+ 3120n 0.1866 3120.2n 0.1708
+ 3220n 0.1708 3220.2n 0.1550)

* decisions not forced
vforce force_src 0 0
vfval fval_src 0 0

.control
save v(VINP) v(VINN) v(DOUT) v(VDD) v(LOADP) v(LOADN) v(VOUTP) v(VOUTN) v(xdut.xcore.xota.fp)
+ v(xdut.xcore.xota.fn) v(xdut.pgp) v(xdut.pgn) v(xdut.xcore.vcmo) v(xdut.xcore.vcmi)
* 200 ps moves the stage's output by 0.06 mV or less and no decision against 100 ps (runs/ci_times.md)
tran 200p 3360n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vres = v(LOADP) - v(LOADN)
let vout = v(VOUTP) - v(VOUTN)
set wr_vecnames
set wr_singlescale
wrdata ramp.txt vin dec vres vout

* levels over the whole ramp
meas tran fold_p_min min v(xdut.xcore.xota.fp)
meas tran fold_n_min min v(xdut.xcore.xota.fn)
meas tran pgate_p_min min v(xdut.pgp)
meas tran pgate_n_min min v(xdut.pgn)
meas tran vcmo_min min v(xdut.xcore.vcmo)
meas tran vcmo_max max v(xdut.xcore.vcmo)
meas tran vcmi_min min v(xdut.xcore.vcmi)
meas tran vcmi_max max v(xdut.xcore.vcmi)
.endc
.end
