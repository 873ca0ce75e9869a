* folded-cascode core of the gain-boosted OTA
.subckt ota_core vdd vss inp inn outp outn pgp pgn ngp ngn fp fn sp sn ctl nbias pfold nbot
* Fingers share their diffusions: ad and as count the drain and source stripes (0.29 um by the finger
* width, sources outside for an even nf), pd and ps their perimeters. Estimates until the cell is drawn.

* input pair and tail
* 190 uA a side at 0.53 uA/um: gm/Id 23 (4.5 mS at tt); gate area against flicker, held back by beta
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 w=360 l=0.25 nf=36 ad=52.2 as=55.1 pd=370.4 ps=391
* 410 uA, 2 uA/um in 5 um fingers like the nbias diode
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=205 l=1 nf=41 ad=30.45 as=30.45 pd=222.2 ps=222.2

* folding sources, degenerated
* Five 1.68 kohm units a side (336 ohm, 168 mV at 500 uA). Degeneration cuts the sources' thermal and
* flicker noise and raises their output resistance; the replica in the bias block has ten in series.
* The PMOS cascodes keep 0.3 V of Vds or more at the high output of the residue's extreme.
XRFP1 vdd rp vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFP2 vdd rp vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFP3 vdd rp vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFP4 vdd rp vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFP5 vdd rp vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFN1 vdd rn vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFN2 vdd rn vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFN3 vdd rn vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFN4 vdd rn vss sky130_fd_pr__res_high_po w=2 l=9.26
XRFN5 vdd rn vss sky130_fd_pr__res_high_po w=2 l=9.26
* 50 replica fingers of 12 um: 500 uA, 1.2 times the tail or more at every corner
XMFP fp pfold rp vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=50 ad=87 as=90.48 pd=614.5 ps=639.1
XMFN fn pfold rn vdd sky130_fd_pr__pfet_01v8 w=600 l=0.5 nf=50 ad=87 as=90.48 pd=614.5 ps=639.1

* PMOS cascodes, each in its own n-well tied to the source
* L 0.18 for gm/gds: at L 0.15 it fell to 5 at ff, 1.62 V, 125 C and took the gain below 90 dB. Wide, so
* that with the higher Vth of L 0.18 the gate still sits near 0.28 V at ss_cold, 0.19 V above booster_n's floor
XMCP outp pgp fp fp sky130_fd_pr__pfet_01v8 w=280 l=0.18 nf=28 ad=40.6 as=43.5 pd=288.1 ps=308.7
XMCN outn pgn fn fn sky130_fd_pr__pfet_01v8 w=280 l=0.18 nf=28 ad=40.6 as=43.5 pd=288.1 ps=308.7

* NMOS cascodes
* W/L 1000 at L 0.18 for the least Vdsat a gate area buys: the low output at a 0.55 V residue sits
* about 80 mV above their sources at ss_hot. Twice the width at L 0.25 did as well for the gain, but
* the capacitance on sp slowed the settling at ss_hot by a third.
XMNP outp ngp sp vss sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8
XMNN outn ngn sn vss sky130_fd_pr__nfet_01v8 w=180 l=0.18 nf=18 ad=26.1 as=29 pd=185.2 ps=205.8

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

* load, 3.05 pF a side
* Output noise falls with the load; the tail current keeps the settling time constant
XCLP outp vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
XCLN outn vss sky130_fd_pr__cap_mim_m3_1 w=39 l=39
.ends ota_core
