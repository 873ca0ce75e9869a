one switch onto 10 pF, with the noise bench's copy of it, and a resistor onto 10 pF
.include header.spice
.include tgate.spice

vdd vdd 0 1.8

* NMOS switch at the input CM and PMOS switch at VCMI, each the only conductance on its 10 pF
vinput input 0 dc 0.4 ac 1
xsin input held_n vdd vdd vdd 0 tgate wn=18 wp=1
cheld_n held_n 0 10p
vtop top 0 dc 1.25 ac 1
xstop top held_p 0 0 vdd 0 tgate wn=1 wp=36
cheld_p held_p 0 10p
vres res_in 0 dc 0.4 ac 1
rres res_in held_r 10k
cheld_r held_r 0 10p

* their copies, as the noise bench makes them: alone on a node, tested by 1 A
vlevel_n level_n 0 0.4
vlevel_p level_p 0 1.25
xrep_xsin_xmn level_n z_xsin_xmn vdd vdd vdd 0 tgate wn=18 wp=1
xrep_xstop_xmp level_p z_xstop_xmp 0 0 vdd 0 tgate wn=1 wp=36
itest_n 0 z_xsin_xmn dc 0 ac 1
itest_p 0 z_xstop_xmp dc 0 ac 1
bcopies copies 0 v = v(z_xsin_xmn) + v(z_xstop_xmp)
vcopies_in copies_in 0 dc 0 ac 1

.control
set wr_vecnames
set wr_singlescale
noise v(held_n) vinput dec 20 1 1e12 1
setplot noise2
wrdata switch_n.txt all
noise v(held_p) vtop dec 20 1 1e12 1
setplot noise4
wrdata switch_p.txt all
noise v(held_r) vres dec 20 1 1e12 1
setplot noise6
wrdata resistor.txt all
alter vinput ac = 0
alter vtop ac = 0
alter vres ac = 0
ac lin 1 1 1
let r_xsin_xmn = real(v(z_xsin_xmn))
let r_xstop_xmp = real(v(z_xstop_xmp))
wrdata copies_resistance.txt r_xsin_xmn r_xstop_xmp
noise v(copies) vcopies_in lin 1 1 1 1
setplot noise7
wrdata copies_density.txt all
.endc
.end
