* PMOS-input booster for the NMOS cascode gates
.subckt booster_p vdd vss ina inb outa outb vref nbias pbias ncas
* Each output falls when its own input rises. The sense pair compares the input
* common mode with vref and closes the common-mode loop through the main
* cascodes. Input devices sit in n-wells tied to their sources.

* differential pair
* 10 uA a side, wide for gm against the sinks' noise. L 0.15 for the lowest Vth: the sources must
* stay 0.3 V below VDD at ss_cold.
XMIA fa ina tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMIB fb inb tail tail sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 20 uA in 10 um fingers like the pbias diode
XMT tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* common-mode sense pair
XMSA fa ina ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB fb inb ctail ctail sky130_fd_pr__pfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSR vss vref ctail ctail sky130_fd_pr__pfet_01v8 w=8 l=0.25 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 40 uA: each sense device takes the 10 uA that the sinks leave over
XMST ctail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74

* folding sinks
* 30 uA in 5 um fingers like the nbias diode: pair 10, sense 10, output branch 10
XMKA fa nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
XMKB fb nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* cascodes and output loads
XMCA outa ncas fa vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMCB outb ncas fb vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMLA outa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMLB outb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation, 205 fF a side
* Not needed for margin (63 deg at 300 MHz without them), but the booster's noise reaches the
* output through the cascode sources over its whole bandwidth; at about 90 MHz it stays small
XCCA outa vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
XCCB outb vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends booster_p
