* NMOS-input booster for the PMOS cascode gates
.subckt booster_n vdd vss ina inb outa outb vref nbias pbias pcas
* Each output falls when its own input rises. The sense pair compares the input
* common mode with vref and steers current into both folding nodes, which closes
* the common-mode loop through the main cascodes. It carries half the folding
* current, so it can absorb the mirror errors of the low-Vds sources.

* differential pair, 5 uA a side, L 0.25 for ro at the folding nodes
XMIA fa ina tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMIB fb inb tail vss sky130_fd_pr__nfet_01v8 w=5 l=0.25 nf=2 ad=0.725 as=1.45 pd=5.58 ps=11.16
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode sense pair, 20 uA tail
* L 0.5 keeps the offset from the unequal drain voltages small
XMSA fa ina ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSB fb inb ctail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSR vdd vref ctail vss sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMST ctail nbias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* folding sources, 20 uA: pair 5, sense 5, output branch 10
XMPA fa pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMPB fb pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* cascodes (L 0.25, copied by the pcas diode) and output sinks
XMCA outa pcas fa vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCB outb pcas fb vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
* a plain sink leaves the output floor near 0.1 V
XMKA outa nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMKB outb nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* compensation, 125 fF a side: the cascode gate alone would put the unity-gain
* frequency near 550 MHz, too close to the folding-node pole
XCCA outa vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
XCCB outb vss sky130_fd_pr__cap_mim_m3_1 w=7.75 l=7.75
.ends booster_n
