* bias generator for the OTA, the boosters and the comparator
.subckt bias vdd vss ibias cmbias vcmo vcmi pbc nbias pbias pfold nbot pcas ncas vrp vrn
* Multi-finger devices have sources outside and share drains, so ad = 0.29*W/2
* and as counts nf/2+1 source stripes (an estimate until the cell is drawn).

* master diode, IBIAS 20 uA at 2 uA/um
XM0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* 10 uA sinks from the master
XMS1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS2 pbc ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS3 pfold ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS4 pcr ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMS5 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* PMOS diodes: pbias at 1 uA/um, pbc exactly as the comparator expects
XMP0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB pbc pbc vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* 10 uA sources from pbias, 20 uA for the chain
XMQ1 nbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ2 nbot pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ3 ncr pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ4 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMQ5 vcmi pbias vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16

* nbias diode for the OTA tail and the booster sources
XMN1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* folding-source replica
* One finger of the main source over ten of its five parallel resistor units, with its drain held at
* VRP by a low-voltage cascode, so pfold sets 50 times 10 uA at the folding nodes' own Vds.
* VRP = VDD - 10 uA * 35 kohm: 168 mV across the degeneration and about 0.17 V across the source.
XRP vdd pr1 vss sky130_fd_pr__res_high_po w=0.69 l=73
XMPD pcr pcr pr1 pr1 sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRPS1 vdd prs1 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS2 prs1 prs2 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS3 prs2 prs3 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS4 prs3 prs4 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS5 prs4 prs5 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS6 prs5 prs6 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS7 prs6 prs7 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS8 prs7 prs8 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS9 prs8 prs9 vss sky130_fd_pr__res_high_po w=2 l=9.26
XRPS10 prs9 prs10 vss sky130_fd_pr__res_high_po w=2 l=9.26
XMRP vrp pfold prs10 vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMRC pfold pcr vrp vrp sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* bottom-source replica
* One 7 um finger of the main sources over seven of their four parallel resistor units.
* VRN = 10 uA * 23 kohm: 85 mV across the degeneration and 0.14 V across the source.
XRN nr1 vss vss sky130_fd_pr__res_high_po w=0.69 l=47.8
XMND ncr ncr nr1 vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRN vrn nbot nrs1 vss sky130_fd_pr__nfet_01v8 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58
XRNS1 nrs1 nrs2 vss sky130_fd_pr__res_high_po w=2 l=6.25
XRNS2 nrs2 nrs3 vss sky130_fd_pr__res_high_po w=2 l=6.25
XRNS3 nrs3 nrs4 vss sky130_fd_pr__res_high_po w=2 l=6.25
XRNS4 nrs4 nrs5 vss sky130_fd_pr__res_high_po w=2 l=6.25
XRNS5 nrs5 nrs6 vss sky130_fd_pr__res_high_po w=2 l=6.25
XRNS6 nrs6 nrs7 vss sky130_fd_pr__res_high_po w=2 l=6.25
XRNS7 nrs7 vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XMRNC nbot ncr vrn vss sky130_fd_pr__nfet_01v8 w=4 l=0.25 ad=1.16 as=1.16 pd=8.58 ps=8.58

* booster cascode gates, 0.3 V of Vds for the booster sources and sinks
* The PMOS diode copies the booster_n cascodes at 1 uA/um and L 0.25: at L 0.5
* its Vsg left pcas near 0.08 V at ss_cold and the sink above it in triode.
XRPC vdd pc1 vss sky130_fd_pr__res_high_po w=0.69 l=61.6
XMPC pcas pcas pc1 vdd sky130_fd_pr__pfet_01v8 w=10 l=0.25 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRNC nc1 vss vss sky130_fd_pr__res_high_po w=0.69 l=61.6
XMNC ncas ncas nc1 vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58

* common-mode chain, VCMI on top and the CMBIAS tap below
* D1 gives 0.65 V at 20 uA. D2 is wide and short, so that with body effect it
* adds only 0.6 V; it runs in weak inversion, and VCMI spreads with corner.
XMD2 vcmi vcmi cmbias vss sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5
XMD1 cmbias cmbias vss vss sky130_fd_pr__nfet_01v8 w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* The pad can override CMBIAS; the filter keeps pad noise off the CMFB caps.
* A third of the former length with three times the capacitance: the same 0.24 us, and a third of the
* step on VCMO when the CMFB's switched caps refill from it
XRF cmbias vcmo vss sky130_fd_pr__res_high_po w=0.69 l=13.7
* decoupling, about 6 pF on VCMO and 2 pF on VCMI
* Each P1 the switched caps and their bottom-plate wiring (about 50 fF a side, extracted) return to
* VCMO from the outputs, and while the CMFB settles out a mismatch the output CM sits up to 0.1 V off.
* With 2 pF VCMO moved 7.3 mV over five conversions in a mismatch sample of the extracted OTA, 4.3 mV
* with 4 pF.
XCO1 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCO2 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCO3 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCO4 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCO5 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCO6 vcmo vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCI1 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25
XCI2 vcmi vss sky130_fd_pr__cap_mim_m3_1 w=20 l=25

* wire loads of the nets to the OTA and the comparator, estimates
CWNB nbias vss 20f
CWPB pbias vss 20f
CWPF pfold vss 20f
CWNT nbot vss 20f
CWPC pcas vss 20f
CWNC ncas vss 20f
CWRP vrp vss 20f
CWRN vrn vss 20f
CWBC pbc vss 20f
.ends bias
