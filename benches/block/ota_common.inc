* capacitor units of the stage, top plate first
.subckt units19 top bottom
XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC2 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC3 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC4 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC5 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC6 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC7 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC8 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC9 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC10 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC11 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC12 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC13 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC14 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC15 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC16 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC17 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC18 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XC19 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends units19
.subckt units20 top bottom
XC1 top bottom units19
XC20 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends units20

* bench switch from kit devices, sized like a real sw_top
.subckt benchtg a b en enb vdd vss
XN a en b vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XP a enb b vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends benchtg

* bias block and the CMBIAS pad (2 pF, estimate)
.include ../../cells/bias.spice
CPAD cmbias 0 2p
xbias vddb 0 ibias cmbias vcmo vcmi pbc nbias pbias pfold nbot pcas ncas vrp vrn bias

* per side Cs1, Cs2 to the bottom-plate nodes, Cf to the output, 1 pF load
XCS1P xp b1p units19
XCS2P xp b2p units19
XCFP xp outp units20
XCLP outp 0 units20
XCS1N xn b1n units19
XCS2N xn b2n units19
XCFN xn outn units20
XCLN outn 0 units20
* X wiring and switch junctions, estimate
CWXP xp 0 50f
CWXN xn 0 50f
