conversions 1 mV either side of the threshold, then test mode with the sequencer (second deck of the teststep bench)
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.options reltol=1e-5 vntol=1e-7 method=gear
* vth, the threshold from the first deck, is set by benches/teststep.py

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* input vth - 1 mV around 0.4 V, vth + 1 mV from 220 ns; pads at zero differential
vinp vinp_src 0 pwl(0 {0.4+(vth-1m)/2} 220n {0.4+(vth-1m)/2} 220.2n {0.4+(vth+1m)/2})
rinp vinp_src VINP 50
vinn vinn_src 0 pwl(0 {0.4-(vth-1m)/2} 220n {0.4-(vth-1m)/2} 220.2n {0.4-(vth+1m)/2})
rinn vinn_src VINN 50
vpadp padp_src 0 0.4
rpadp padp_src PADP 50
vpadn padn_src 0 0.4
rpadn padn_src PADN 50

* TEST from 310 ns, between P1 edges; sequencer reset until 20 ns
vtest test_src 0 pwl(0 0 310n 0 310.2n {vdd})
rtest test_src TEST 50
vrst rst_src 0 pwl(0 0 20n 0 20.2n {vdd})
rrst rst_src rst_n 50

* clocks through 50 ohm, 200 ps edges, 100 ns conversions: P2 0 to 45 ns, P1 47.5 to 97.5 ns, P1E falls at
* 97 ns. The run starts in the sampling phase, so that the operating point puts the top plates at VCMI.
vp1 p1_src 0 pulse({vdd} 0 97.4n 0.2n 0.2n 49.8n 100n)
rp1 p1_src P1 50
vp1e p1e_src 0 pulse({vdd} 0 96.9n 0.2n 0.2n 50.3n 100n)
rp1e p1e_src P1E 50
vp2 p2_src 0 pulse(0 {vdd} 99.9n 0.2n 0.2n 44.8n 100n)
rp2 p2_src P2 50

* test-mode sequencer (rtl/mdac_seq.sv) in Icarus, clocked by P1.
* The bridge has one threshold: with a band between two, a fine time step lands inside it, Icarus sees
* 0 to x and x to 1, and counts two rising edges.
aadc [P1 rst_n TEST] [dclk drst_n dtest] tologic
.model tologic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
aseq [dclk drst_n dtest] [dforced dfval dwin1 dwin0] sequencer
.model sequencer d_cosim(simulation="ivlng" sim_args=["$ROOT/build/mdac_seq.vvp"] delay=10p)
adac [dforced dfval dwin1 dwin0] [FORCE FVAL win1 win0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)
* dacctl input and wiring, estimate
cwforce FORCE 0 20f
cwfval FVAL 0 20f
cwwin1 win1 0 20f
cwwin0 win0 0 20f


.control
set num_threads=1
save v(VINP) v(VINN) v(DOUT) v(VDD) v(VOUTP) v(VOUTN) v(win1) v(win0)

* conversions at th - 1 mV (amplify from 100 and 200 ns) and th + 1 mV (from 300 ns), then test mode
tran 200p 1250n
let vin = v(VINP) - v(VINN)
let dec = v(DOUT) / v(VDD)
let vout = v(VOUTP) - v(VOUTN)
let win1 = v(win1) / v(VDD)
let win0 = v(win0) / v(VDD)
set wr_vecnames
set wr_singlescale
wrdata teststep.txt vin dec vout win1 win0
quit 0
.endc
.end
