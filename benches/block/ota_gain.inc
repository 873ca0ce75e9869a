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

