* folded-cascode core of the gain-boosted OTA
.subckt ota_core vdd vss inp inn outp outn pgp pgn ngp ngn fp fn sp sn ctl nbias pfold nbot
* Multi-finger devices have sources outside and share drains, so ad = 0.29*W/2
* and as counts nf/2+1 source stripes (an estimate until the cell is drawn).

* input pair and tail
* 120 uA a side at 1.5 uA/um gives gm near 2 mS at ss_hot; L 0.25 because
* the input's ro loads the folding node and L 0.15 cost 4 dB of gain
XM1 fn inp tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
XM2 fp inn tail vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* 240 uA, 2 uA/um in 5 um fingers like the nbias diode, so the ratio holds
XMT tail nbias vss vss sky130_fd_pr__nfet_01v8 w=120 l=1 nf=24 ad=17.4 as=18.85 pd=126.96 ps=137.54

* folding sources
* 300 uA each at 1 uA/um, so Vdsat (0.13 V) stays under the 0.2 V they get
XMFP fp pfold vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4
XMFN fn pfold vdd vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=20 ad=43.5 as=47.85 pd=305.8 ps=336.4

* PMOS cascodes, each in its own n-well tied to the source
* L 0.15 for the lowest Vth, so the gate stays above 0.35 V at ss_cold
XMCP outp pgp fp fp sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48
XMCN outn pgn fn fn sky130_fd_pr__pfet_01v8 w=70 l=0.15 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48

* NMOS cascodes
* L 0.25 for gm*ro near 50, at the replica density of 2.5 uA/um
XMNP outp ngp sp vss sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48
XMNN outn ngn sn vss sky130_fd_pr__nfet_01v8 w=70 l=0.25 nf=10 ad=10.15 as=12.18 pd=72.9 ps=87.48

* bottom sources, fixed part (100 uA) and CMFB part (75 uA)
* 2.5 uA/um like the VRN replica in the bias block
XMBP sp nbot vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMBN sn nbot vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
XMKP sp ctl vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74
XMKN sn ctl vss vss sky130_fd_pr__nfet_01v8 w=30 l=0.5 nf=4 ad=4.35 as=6.525 pd=31.16 ps=46.74

.ends ota_core
