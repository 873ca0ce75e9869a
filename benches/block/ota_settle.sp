OTA settling of a full-scale residue step in the amplify setting
.include ota_common.inc
.param dpol=1

* supplies and IBIAS
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb ibias 20u

xdut vddo 0 xn xp outp outn outp outn vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas vrp vrn
+ pgp pgn pgp pgn ngp ngn ngp ngn ota

* sw_top (P1E) and sw_out, which shorts the outputs while P2 is low
XTOPP xp vcmi p1e p1eb vddo 0 benchtg
XTOPN xn vcmi p1e p1eb vddo 0 benchtg
XOUT outp outn c2b c2 vddo 0 benchtg

* clocks, 200 ps edges: sampling state until P1E falls at 9.5 ns and P1 at
* 10 ns, amplify phase from 12.5 ns held for 500 ns
VP1E p1e 0 pwl(0 {vdd} 9.5n {vdd} 9.7n 0)
VP1EB p1eb 0 pwl(0 0 9.5n 0 9.7n {vdd})
VC1 c1 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
VC1B c1b 0 pwl(0 0 10n 0 10.2n {vdd})
VC2 c2 0 pwl(0 0 12.5n 0 12.7n {vdd})
VC2B c2b 0 pwl(0 {vdd} 12.5n {vdd} 12.7n 0)

* references through 150 ohm (reference switch, estimate); Cs1 moves by
* +/-0.25 V from 0.4 V, 0.1 ns after P2 as on the later tap
VB1P s1p 0 pwl(0 0.4 12.6n 0.4 12.8n {0.4+0.25*dpol})
VB1N s1n 0 pwl(0 0.4 12.6n 0.4 12.8n {0.4-0.25*dpol})
RB1P s1p b1p 150
RB1N s1n b1n 150
VB2 s2 0 0.4
RB2P s2 b2p 150
RB2N s2 b2n 150

* bench-only DC path for the operating point of the CMFB control node; its
* time constant is near 5 us, so it barely acts within the run
ESRV srv 0 vol='v(nbot) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
RSRV srv xdut.ctl 1e7

.control
save v(outp) v(outn) v(xp) v(xn) v(xdut.fp) v(xdut.fn) v(xdut.sp) v(xdut.sn) v(pgp) v(pgn) v(ngp) v(ngn) v(xdut.ctl) i(vddo) i(vddb)
tran 20p 513n
let vd = v(outp)-v(outn)
meas tran v45 find vd at=57.5n
meas tran vend find vd at=512.5n
let settle_err_up_mv = (v45 - vend)*1000
let step_up_v = vend
let verr = abs(vd - vend)
meas tran t05_up when verr=0.5m cross=last
let settle_time_up_ns = (t05_up - 12.5n)*1e9
meas tran fold_p_min_up min v(xdut.fp) from=12n to=60n
meas tran fold_n_min_up min v(xdut.fn) from=12n to=60n
meas tran src_max_up max v(xdut.sp) from=12n to=60n
meas tran pgate_min_up min v(pgp) from=12n to=60n
meas tran ota_avg_up avg i(vddo) from=12.5n to=57.5n
let ota_ua_up = -ota_avg_up*1e6
print settle_err_up_mv step_up_v settle_time_up_ns ota_ua_up
wrdata settle_up.txt vd v(xp) v(xn) v(xdut.fp) v(xdut.fn) v(pgp) v(pgn) v(xdut.ctl)

alterparam dpol=-1
reset
save v(outp) v(outn) v(xdut.fp) v(xdut.fn) v(xdut.ctl)
tran 20p 513n
let vd = v(outp)-v(outn)
meas tran v45 find vd at=57.5n
meas tran vend find vd at=512.5n
let settle_err_dn_mv = (v45 - vend)*1000
let step_dn_v = vend
let verr = abs(vd - vend)
meas tran t05_dn when verr=0.5m cross=last
let settle_time_dn_ns = (t05_dn - 12.5n)*1e9
print settle_err_dn_mv step_dn_v settle_time_dn_ns
.endc
.end
