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

* Bench-only DC paths, each through an inductor that holds its node at DC and is open above a fraction of
* a hertz. With 1 GH the paths resonated with the node capacitance near 10 Hz, where the gain is read, and
* moved a mismatch sample's gain by 0.5 dB. The top plates sit at VCMI, trimmed so that the differential
* output stays at zero whatever the OTA's offset. vsplitp and vsplitn can pull them apart, as a residue
* does when sw_out shorts the outputs at the end of P2.
.param dc_path_henry=1e12
etrimp trimsrcp 0 vol='v(xdut.vcmi) + 0.5*(v(voutp)-v(voutn))'
etrimn trimsrcn 0 vol='v(xdut.vcmi) - 0.5*(v(voutp)-v(voutn))'
* output_swing sets the differential output the trim holds, for the gain at the residue's extremes
.param output_swing=0
vsplitp trimp trimsrcp dc {-output_swing/2}
vsplitn trimn trimsrcn dc {output_swing/2}
ltrimp trimp xdut.xp {dc_path_henry}
ltrimn trimn xdut.xn {dc_path_henry}

* The CMFB control node is set where the switched capacitors leave it in a running stage: Cc charged to
* nbot - VCMO plus the offset that the CMFB switches build up on it over many conversions, one value for
* P2 and one for P1 and the gaps (c2 low). A resistor here loses to the switches' junction leakage, some
* 50 pA at 125 C. The source stays inside the supply: above VDD it opened the precharge PMOS onto nbot,
* whose rise raised the source again, and one mismatch sample found that latched operating point.
.include cm_hold.inc
bservo servo 0 v=min(max(v(xdut.nbot) + 0.5*(v(voutp)+v(voutn)) - v(xdut.vcmo)
+ + (v(c2) > 0.5*vdd ? hold_amplify() : hold_sampling()), 0), vdd)
lservo servo xdut.xota.ctl {dc_path_henry}

* With both paths stiff at DC, the operating point from zero fails at ss_cold and falls back to a transient
* one that has not settled. A first guess near the levels and more Newton steps avoid gmin stepping. The
* trim path has a second, false solution with VCMI pulled below ground through an open sw_top's NMOS,
* which the ff_cold operating point at a 0.55 V output found from a guess without VCMI.
.nodeset v(voutp)={0.62+output_swing/2} v(voutn)={0.62-output_swing/2} v(xdut.xp)=1.3 v(xdut.xn)=1.3
+ v(xdut.vcmi)=1.3 v(xdut.vcmo)=0.65
.options itl1=500

* next-stage sampling capacitance; the cmloop bench opens rloadp and rloadn where the next stage holds
.include nextstage.inc
rloadp voutp loadp 1m
rloadn voutn loadn 1m
xloadp loadp 0 nextstage
xloadn loadn 0 nextstage
