* next-stage sampling capacitance, 1 pF of 20 separate 50 fF MIM units a side
.subckt nextstage top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc3 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc4 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc5 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc6 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc7 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc8 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc9 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc10 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc11 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc12 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc13 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc14 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc15 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc16 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc17 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc18 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc19 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc20 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends nextstage
