* the analog core frozen in the amplify configuration: P2 high, D_eff = 1, P1 and P1E low
vdd VDD 0 {vdd}
vbench vbench 0 {vdd}
ibias vbench IBIAS 20u
cibias IBIAS 0 1p
ccmbias CMBIAS 0 2p
vrefp refp_src 0 dc 0.65 ac 0
rrefp refp_src REFP 50
vrefn refn_src 0 dc 0.15 ac 0
rrefn refn_src REFN 50
vvip vip_src 0 0.4
rvip vip_src vip 50
vvin vin_src 0 0.4
rvin vin_src vin 50

* switch enables, static
vc1 c1 0 0
vc1b c1b 0 {vdd}
vc1e c1e 0 0
vc1eb c1eb 0 {vdd}
vc2 c2 0 {vdd}
vc2b c2b 0 0
vrh rh 0 {vdd}
vrhb rhb 0 0
vrl rl 0 0
vrlb rlb 0 {vdd}

* Bench-only DC paths. The top plates hold their charge on capacitors alone; 1 Tohm to VCMI sets their
* level and is far above their 3 pF at 1 kHz and up (noiseless). The CMFB control node is set, as in
* the transient benches, where the output CM sits at VCMO.
rdcp xdut.xp xdut.vcmi 1e12 noisy=0
rdcn xdut.xn xdut.vcmi 1e12 noisy=0
eservo servo 0 vol='v(xdut.nbot) + 0.5*(v(voutp)+v(voutn)) - v(xdut.vcmo)'
rservo servo xdut.xota.ctl 1e9 noisy=0

.include nextstage.inc
xloadp voutp 0 nextstage
xloadn voutn 0 nextstage
