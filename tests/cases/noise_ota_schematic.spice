* schematic of the extracted case
.subckt ota inp inn fn fp vss
xcore inp inn fn fp vss ota_core
.ends ota

.subckt ota_core inp inn fn fp vss
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 w=2 l=1 nf=2
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 w=2
+ l=1
XR1 tail vss vss sky130_fd_pr__res_high_po w=2 l=5
.ends ota_core
