* switched-capacitor common-mode feedback
.subckt cmfb vdd vss outp outn ctl vcmo vcbias c1 c1b c2 c2b
* Cc holds the output common mode in both phases. The small caps are charged to
* vcmo - vcbias while c1 is high and put beside Cc while c2 is high, so no DC
* current is drawn from vcmo.

* Cc, two 50 fF units a side, top plate on ctl
XCCP1 ctl outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCP2 ctl outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN1 ctl outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
XCCN2 ctl outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* switched caps, 25 fF a side
* Half a unit: the caps reach ctl through weak switches at ss_cold, so their
* share of the sensing sets the slow part of the common-mode settling.
XCSP tcp bcp sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4
XCSN tcn bcn sky130_fd_pr__cap_mim_m3_1 w=3.4 l=3.4

* precharge while c1 is high
* 4/8 um at VCMO like the P2 switches: at ss_cold VCMO sits where narrow gates barely conduct. At 2/4 um
* the extracted stage's output CM followed a driven CMBIAS 7.2 mV short at ss_cold (0.5/1 um left it
* 56 mV below VCMO). 6/12 um at vcbias, which sits higher (0.83 V at ss_cold) over the bottom sources'
* degeneration.
XM1N tcp c1 vcbias vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM1P tcp c1b vcbias vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM2N bcp c1 vcmo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2P bcp c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM3N tcn c1 vcbias vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM3P tcn c1b vcbias vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM4N bcn c1 vcmo vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4P bcn c1b vcmo vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* in parallel with Cc while c2 is high
* At ss_cold the outputs and ctl sit where neither half conducts well, and a weak switch leaves a slow
* common-mode tail after each step: 4/8 um at the outputs, 6/12 um at ctl (0.83 V at ss_cold).
XM5N tcp c2 ctl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM5P tcp c2b ctl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM6N bcp c2 outp vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6P bcp c2b outp vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XM7N tcn c2 ctl vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XM7P tcn c2b ctl vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XM8N bcn c2 outn vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8P bcn c2b outn vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends cmfb
