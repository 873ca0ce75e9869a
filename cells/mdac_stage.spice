* majorstage-mdac: radix-1.9 one-bit residue stage
.include switches.spice
.include testmux.spice

* analog core: bias, amplifier, capacitor array and the switches around it.
* otap/otan are the amplifier's outputs and voutp/voutn the nets they drive, and bnp..ngn the booster
* outputs and the cascode gates they drive. The stage ties each pair; the loop benches open them for
* their probes.
.subckt mdac_core vdd vss vip vin refp refn ibias cmbias c1 c1b c1e c1eb c2 c2b rh rhb rl rlb
+ otap otan voutp voutn pbc bnp bnn pgp pgn bpp bpn ngp ngn

* bias
xbias vdd vss ibias cmbias vcmo vcmi pbc nbias pbias pfold nbot pcas ncas vrp vrn bias

* amplifier: xp drives the inverting input, Cf closes on voutp
xota vdd vss xn xp otap otan voutp voutn vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas vrp vrn
+ bnp bnn pgp pgn bpp bpn ngp ngn ota

* capacitor array
xcap xp b1p b2p voutp xn b1n b2n voutn vss capdac

* sampling: bottom plates follow the input while c1 is high
xsin1p vip b1p c1 c1b vdd vss sw_in
xsin2p vip b2p c1 c1b vdd vss sw_in
xsin1n vin b1n c1 c1b vdd vss sw_in
xsin2n vin b2n c1 c1b vdd vss sw_in

* top plates to VCMI until P1E falls: the sampling instant
xstopp xp vcmi c1e c1eb vdd vss sw_top
xstopn xn vcmi c1e c1eb vdd vss sw_top

* DAC: Cs1 to the references by D_eff, Cs2 bottoms shorted
xrhp b1p refp rh rhb vdd vss sw_refp
xrhn b1n refn rh rhb vdd vss sw_refn
xrlp b1p refn rl rlb vdd vss sw_refn
xrln b1n refp rl rlb vdd vss sw_refp
xscm b2p b2n c2 c2b vdd vss sw_cm

* output short while P2 is low; no current goes to VCMO
xsout voutp voutn c2b c2 vdd vss sw_out

* wiring, estimate: about 150 um of metal per net across a 100 um stage
cwvip vip vss 20f
cwvin vin vss 20f
cwvcmi vcmi vss 15f
* the OTA's outputs: the run to the capacitor array and the next stage (10 fF) and the strap to
* sensep/sensen (0.49 fF, below)
cwotap otap vss 10.5f
cwotan otan vss 10.5f
* straps between the OTA's paired edge pins, drawn 2.5 um (outp to sensep, top edge), 2.8 um (bnp to
* pgp) and 2.8 um (bpp to ngp, side edges) apart centre to centre. A metal5 strap 1.6 um wide over both
* 1.6 um pads is then 4.1 or 4.4 um long, which at Magic's 6.3 aF/um2 and 38.9 aF/um of edge for metal5
* over the substrate gives 0.49 and 0.51 fF, 0.5 fF each
cwpgp pgp vss 0.5f
cwpgn pgn vss 0.5f
cwngp ngp vss 0.5f
cwngn ngn vss 0.5f
.ends mdac_core

.subckt mdac_stage VDD VSS VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL
+ VOUTP VOUTN DOUT
xctl VDD VSS P1 P1E P2 TEST d FORCE FVAL c1 c1b c1e c1eb c2 c2b rh rhb rl rlb stb tst tstb DOUT dacctl
xmux VINP VINN PADP PADN tst tstb vip vin VDD VSS testmux
xcomp VDD VSS vip vin stb pbc d db comp
xcore VDD VSS vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb VOUTP VOUTN VOUTP VOUTN
+ pbc pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

* decision and clock wiring, estimate
cwd d VSS 10f
cwstb stb VSS 10f
.ends mdac_stage
