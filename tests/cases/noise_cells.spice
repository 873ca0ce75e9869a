* the cells of the extracted case; ota as an extractor writes it
.subckt core inp inn vss
xota inp inn fn fp vss ota
.ends core

.subckt ota inp inn fn fp vss
X0 fn inp xcore_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X1 xcore_tail inp fn vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X2 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=1
X3 fp inn xcore_tail vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=2 l=1
X4 xcore_tail vss vss sky130_fd_pr__res_high_po w=2 l=5
X5 vss vss vss sky130_fd_pr__res_high_po w=2 l=5
.ends
