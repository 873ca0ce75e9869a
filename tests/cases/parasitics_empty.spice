* ota, extracted by Magic
.subckt ota vdd vss inp inn outp outn
X0 outp inn vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
.ends ota
