* bench surroundings of the whole stage: supply, bias current, references, pads, loads

* supply; the bias current comes from a bench supply of its own so that VDD carries only the stage
vdd VDD 0 {vdd}
vbench vbench 0 {vdd}
ibias vbench IBIAS 20u
cibias IBIAS 0 1p

* references through 50 ohm
vrefp refp_src 0 0.65
rrefp refp_src REFP 50
vrefn refn_src 0 0.15
rrefn refn_src REFN 50

* pads: CMBIAS left open on 2 pF of pad, DOUT loaded by its pad wiring
ccmbias CMBIAS 0 2p
cdout DOUT 0 50f

.include nextstage.inc

* The CMFB control node is held only by capacitors, and .op would leave it at 0 V. This bench-only path
* sets it where the running CMFB holds it (cm_hold.inc); its time constant is about 0.3 ms, so it does
* not act within a run.
.include cm_hold.inc
bservo servo 0 v=min(max(v(xdut.xcore.nbot) + 0.5*(v(VOUTP)+v(VOUTN)) - v(xdut.xcore.vcmo)
+ + (v(xdut.c2) > 0.5*vdd ? hold_amplify() : hold_sampling()), 0), vdd)
rservo servo xdut.xcore.xota.ctl 1e9
