model bench: the stage on the model's inputs, a warm-up conversion, the two step conversions and the 32-point ramp
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.include ramp_stage.inc

* the input sources vinp and vinn come from the model bench, one level a conversion

* decisions not forced
vforce force_src 0 0
vfval fval_src 0 0

* The model is compared with the stage's own output, which moves by 10 uV or less between steps of 100
* and 200 ps at tt, so this run takes the longer step.
.control
save v(VINP) v(VINN) v(DOUT) v(VDD) v(LOADP) v(LOADN) v(VOUTP) v(VOUTN)
tran 200p 3560n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vres = v(LOADP) - v(LOADN)
let vout = v(VOUTP) - v(VOUTN)
set wr_vecnames
set wr_singlescale
wrdata model_ramp.txt vin dec vres vout
.endc
.end
