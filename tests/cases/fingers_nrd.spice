* two fingers of one device, one with the number of drain squares that a merge would drop
.subckt pair vdd vss a b out
X0 out a mid vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=6 w=5 l=0.5
X1 mid a out vss sky130_fd_pr__nfet_01v8 ad=2 pd=6 as=1 ps=4 w=5 l=0.5 nrd=0.2
Cw0 out mid 1e-15
.ends pair
