* NMOS-input booster for the PMOS cascode gates
.subckt booster_n vdd vss ina inb outa outb vref nbias pbias pcas
* Each output falls when its own input rises. The sense pair compares the input
* common mode with vref and steers current into both folding nodes, which closes
* the common-mode loop through the main cascodes. It carries a quarter of the
* folding current, enough to absorb the mirror errors of the low-Vds sources.

* differential pair
* 10 uA a side at gm/Id 23: the pair's gm sets how little of the booster's own noise reaches the
* folding nodes. L 0.25 for ro at the folding nodes.
XMIA fa ina tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
XMIB fb inb tail vss sky130_fd_pr__nfet_01v8 w=20 l=0.25 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
* 20 uA in 5 um fingers like the nbias diode
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* common-mode sense pair
* L 0.5 keeps the offset from the unequal drain voltages small
XMSA fa ina ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB fb inb ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSR vdd vref ctail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 30 uA, so that each sense device carries the 7.5 uA that the folding sources leave over
XMST ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16

* folding sources
* 30 uA in 10 um fingers like the pbias diode: pair 10, sense 7.5, output branch 10
XMPA fa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMPB fb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* cascodes (L 0.25, copied by the pcas diode) and output sinks
XMCA outa pcas fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB outb pcas fb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a plain sink leaves the output floor near 0.1 V
XMKA outa nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMKB outb nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensation, 520 fF a side
* Puts the unity-gain frequency near 80 MHz (60 MHz at ss_hot), about twice the main loop's
* crossover. The booster's noise reaches the output over its bandwidth, so a faster booster costs
* noise before it gains settling.
XCCA outa vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
XCCB outb vss sky130_fd_pr__cap_mim_m3_1 w=16 l=16
.ends booster_n
