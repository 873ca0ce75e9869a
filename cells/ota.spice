* gain-boosted fully differential folded-cascode OTA
* Each local loop is closed one level up, so that a testbench can break it with probes: the booster
* outputs (bnp, bnn, bpp, bpn) drive the cascode gates (pgp, pgn, ngp, ngn), and the CMFB senses the
* loaded outputs (sensep, sensen) rather than the drains (outp, outn).
.include ota_core.spice
.include booster_n.spice
.include booster_p.spice
.include cmfb.spice

.subckt ota vdd vss inp inn outp outn sensep sensen vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas
+ vrp vrn bnp bnn pgp pgn bpp bpn ngp ngn
xcore vdd vss inp inn outp outn pgp pgn ngp ngn fp fn sp sn ctl nbias pfold nbot ota_core
xbn vdd vss fp fn bnp bnn vrp nbias pbias pcas booster_n
xbp vdd vss sp sn bpp bpn vrn nbias pbias ncas booster_p
xcmfb vdd vss sensep sensen ctl vcmo nbot c1 c1b c2 c2b cmfb
.ends ota
