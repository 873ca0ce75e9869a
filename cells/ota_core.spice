* folded-cascode core of the gain-boosted OTA
.subckt ota_core vdd vss inp inn outp outn pgp pgn ngp ngn fp fn sp sn ctl nbias pfold nbot
* Fingers share their diffusions: ad and as count the drain and source stripes (0.29 um by the finger
* width, sources outside for an even nf), pd and ps their perimeters. Estimates until the cell is drawn.

* input pair and tail
* 190 uA a side at 0.53 uA/um: gm/Id 23 (4.5 mS at tt); gate area against flicker, held back by beta
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
* 390 uA, 2 uA/um in 5 um fingers like the nbias diode
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=195 l=1 nf=39 ad=29 as=29 pd=211.6 ps=211.6

* folding sources, degenerated
* Six 1.1 kohm units a side (188 ohm, 89 mV at 474 uA). Degeneration cuts the sources' thermal and
* flicker noise and raises their output resistance; the replica in the bias block has eight in series.
XRFP1 vdd rp vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFP2 vdd rp vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFP3 vdd rp vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFP4 vdd rp vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFP5 vdd rp vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFP6 vdd rp vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFN1 vdd rn vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFN2 vdd rn vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFN3 vdd rn vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFN4 vdd rn vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFN5 vdd rn vss sky130_fd_pr__res_high_po w=2 l=5.69
XRFN6 vdd rn vss sky130_fd_pr__res_high_po w=2 l=5.69
* 48 replica fingers of 12 um: 474 uA, 1.2 times the tail or more at every corner, Vdsat 0.12 V
XMFP fp pfold rp vdd sky130_fd_pr__pfet_01v8 w=576 l=0.5 nf=48 ad=83.52 as=87 pd=589.9 ps=614.5
XMFN fn pfold rn vdd sky130_fd_pr__pfet_01v8 w=576 l=0.5 nf=48 ad=83.52 as=87 pd=589.9 ps=614.5

* PMOS cascodes, each in its own n-well tied to the source
* L 0.15 for the lowest Vth; wide, so the gate stays above 0.35 V at ss_cold
XMCP outp pgp fp fp sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=28 ad=40.6 as=43.5 pd=288.1 ps=308.7
XMCN outn pgn fn fn sky130_fd_pr__pfet_01v8 w=280 l=0.15 nf=28 ad=40.6 as=43.5 pd=288.1 ps=308.7

* NMOS cascodes
* L 0.25 for gm*ro near 50, 2 uA/um so they stay saturated at 0.41 V out
XMNP outp ngp sp vss sky130_fd_pr__nfet_01v8 w=140 l=0.25 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6
XMNN outn ngn sn vss sky130_fd_pr__nfet_01v8 w=140 l=0.25 nf=14 ad=20.3 as=23.2 pd=144.1 ps=164.6

* bottom sources, fixed part and CMFB part, each over its own degeneration resistor
* 7 um fingers like the VRN replica, 10 uA a finger, 14 fixed (140 uA) and 14 for the CMFB (140 uA).
* The CMFB half absorbs the sources' mirror errors (43 uA a side in one of five mismatch samples at
* tt). On a shared resistor its cut raised the fixed half's current, which left it half the range.
XMBP sp nbot dbp vss sky130_fd_pr__nfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6
XMKP sp ctl dkp vss sky130_fd_pr__nfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6
XMBN sn nbot dbn vss sky130_fd_pr__nfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6
XMKN sn ctl dkn vss sky130_fd_pr__nfet_01v8 w=98 l=0.5 nf=14 ad=14.21 as=16.24 pd=102.1 ps=116.6
* two 1.2 kohm units under each half (608 ohm, 85 mV at 140 uA); the replica has seven in series
XRBP1 dbp vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRBP2 dbp vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRKP1 dkp vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRKP2 dkp vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRBN1 dbn vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRBN2 dbn vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRKN1 dkn vss vss sky130_fd_pr__res_high_po w=2 l=6.25
XRKN2 dkn vss vss sky130_fd_pr__res_high_po w=2 l=6.25

* load, 2.6 pF a side
* Output noise falls with the load; the input pair's current keeps the settling time constant
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends ota_core
