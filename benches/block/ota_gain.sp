OTA DC gain at the output common mode and at both ends of the swing, in the amplify setting
.include ota_gain.inc

.control
op
let ota_ua = -i(vddo)*1e6
let bias_ua = -i(vddb)*1e6
let out_cm = 0.5*(v(outp)+v(outn))
let fold_cm = 0.5*(v(xdut.fp)+v(xdut.fn))
let src_cm = 0.5*(v(xdut.sp)+v(xdut.sn))
let pgate_cm = 0.5*(v(pgp)+v(pgn))
let ngate_cm = 0.5*(v(ngp)+v(ngn))
let ctl = v(xdut.ctl)
let vrp = v(vrp)
let vrn = v(vrn)
let vcmo = v(vcmo)
let vcmi = v(vcmi)
let pbc = v(pbc)
print out_cm fold_cm vrp src_cm vrn pgate_cm ngate_cm ctl vcmo vcmi pbc ota_ua bias_ua
let nbias = v(nbias)
let pbias = v(pbias)
let pfold = v(pfold)
let nbot = v(nbot)
let pcas = v(pcas)
let ncas = v(ncas)
print nbias pbias pfold nbot pcas ncas

ac dec 20 10 10G
let aol = (v(outp)-v(outn))/(v(xn)-v(xp))
let adb = db(aol)
meas ac dc_gain_db find adb at=10
meas ac open_loop_ugf_hz when adb=0

* the same at the settled outputs of a full-scale step (0.41 and 0.89 V)
alterparam vtarget=0.475
reset
op
let vdiff_pos = v(outp)-v(outn)
print vdiff_pos
ac lin 1 10 10
let aol = (v(outp)-v(outn))/(v(xn)-v(xp))
let gain_pos_swing_db = db(aol)
print gain_pos_swing_db
alterparam vtarget=-0.475
reset
op
let vdiff_neg = v(outp)-v(outn)
print vdiff_neg
ac lin 1 10 10
let aol = (v(outp)-v(outn))/(v(xn)-v(xp))
let gain_neg_swing_db = db(aol)
print gain_neg_swing_db
.endc
.end
