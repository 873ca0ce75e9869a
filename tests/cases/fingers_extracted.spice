* three fingers of one device (one written drain-last), a lone device and wiring
.subckt pair vdd vss a b out
X0 out a mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 mid a out vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5 l=0.5
X2 out a mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X3 mid b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=10 l=1
X4 out vdd sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X5 out a mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=3 l=0.5
Cw0 out mid 1e-15
Cw1 a vss 2e-15
.ends pair
