* the whole stage as the ramps drive it: next-stage switch and load, pads, control pins and clocks

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage

* next stage: a bootstrapped sampling switch (gate at the input plus VDD while on) and 1 pF per side;
* it samples on its own early clock, opening at 44.5 ns of each amplify phase
bgatep gatep 0 v = v(ns) / {vdd} * (v(VOUTP) + {vdd})
bgaten gaten 0 v = v(ns) / {vdd} * (v(VOUTN) + {vdd})
xnsp VOUTP gatep LOADP 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xnsn VOUTN gaten LOADN 0 sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.6 ps=40.6
xloadp LOADP 0 nextstage
xloadn LOADN 0 nextstage
vns ns 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 44.3n 100n)

rinp vinp_src VINP 50
rinn vinn_src VINN 50
vpadp padp_src 0 0.4
rpadp padp_src PADP 50
vpadn padn_src 0 0.4
rpadn padn_src PADN 50
vtest test_src 0 0
rtest test_src TEST 50

* the decks drive force_src and fval_src
rforce force_src FORCE 50
rfval fval_src FVAL 50

* clocks through 50 ohm, 200 ps edges, 100 ns conversions: P2 0 to 45 ns, P1 47.5 to 97.5 ns, P1E falls at
* 97 ns. The run starts in the sampling phase, so that the operating point puts the top plates at VCMI.
vp1 p1_src 0 pulse({vdd} 0 97.4n 0.2n 0.2n 49.8n 100n)
rp1 p1_src P1 50
vp1e p1e_src 0 pulse({vdd} 0 96.9n 0.2n 0.2n 50.3n 100n)
rp1e p1e_src P1E 50
vp2 p2_src 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 44.8n 100n)
rp2 p2_src P2 50
