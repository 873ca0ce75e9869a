OTA DC gain at the output common mode and at both ends of the swing, in the amplify setting
.include ota_common.inc

* supplies and IBIAS
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb ibias 20u
.param vtarget=0

xdut vddo 0 xn xp outp outn outp outn vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas vrp vrn
+ pgp pgn pgp pgn ngp ngn ngp ngn ota

* amplify phase held
VC1 c1 0 0
VC1B c1b 0 {vdd}
VC2 c2 0 {vdd}
VC2B c2b 0 0

* bottom plates at 0.4 V, differential test signal on Cs1
VB1P b1p 0 0.4 ac 0.5
VB1N b1n 0 0.4 ac -0.5
VB2P b2p 0 0.4
VB2N b2n 0 0.4

* bench-only DC paths: X near VCMI, trimmed so that the differential output
* sits at vtarget, and the CMFB control node where the switched capacitors
* leave it (Cc charged to VCMO - nbot)
EXP xpdc 0 vol='v(vcmi) + 0.05*(v(outp)-v(outn)-vtarget)'
EXN xndc 0 vol='v(vcmi) - 0.05*(v(outp)-v(outn)-vtarget)'
RXP xp xpdc 1e12
RXN xn xndc 1e12
ESRV srv 0 vol='v(nbot) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
RSRV srv xdut.ctl 1e6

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
