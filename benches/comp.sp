comparator threshold by successive approximation in one transient, with the real strobe and the stage's input network
.include ../cells/testmux.spice

.param span = 0.025

* supplies, comparator on its own so that its current can be read
vcmp vdd_cmp 0 {vdd}
vdac vdd_dac 0 {vdd}
vbias vdd_bias 0 {vdd}

* bias block on the bench current, for pbc and VCMI
vbench vbench 0 {vdd}
ibias vbench ibias 20u
ccmbias cmbias 0 2p
xbias vdd_bias 0 ibias cmbias vcmo vcmi pbc nbias pbias pfold nbot pcas ncas vrp vrn bias

* search register
* est holds the bisection's middle, 0 at the operating point. While P2 is high, next is driven to est
* plus step, down if d is high, and while P1 is high est follows next, so the input moves early in the
* sampling phase and has settled long before P1E falls. step halves at every conversion from span/2
* and is zero after the tenth, so est then holds the threshold found.
* The 10 fF capacitors hold less charge than ngspice's charge tolerance, so the register never sets
* the time step. Its moves are exponential (0.2 and 0.5 ns) and end well inside each clock phase.
vstep step 0 pwl(0 {span/2} 20.4n {span/2} 20.6n {span/4} 60.4n {span/4} 60.6n {span/8}
+ 100.4n {span/8} 100.6n {span/16} 140.4n {span/16} 140.6n {span/32} 180.4n {span/32}
+ 180.6n {span/64} 220.4n {span/64} 220.6n {span/128} 260.4n {span/128} 260.6n {span/256}
+ 300.4n {span/256} 300.6n {span/512} 340.4n {span/512} 340.6n {span/1024} 380.4n {span/1024}
+ 380.6n 0)
bnext 0 next i = 50u * v(p2_src) / v(vdd_dac) * (v(est) + v(step) * tanh(50 * (0.5 * v(vdd_cmp) - v(d))) - v(next))
cnext next 0 10f
rnext next 0 1e12
best 0 est i = 20u * v(p1_src) / v(vdd_dac) * (v(next) - v(est))
cest est 0 10f
rest est 0 1e12

* after the search, four conversions from the threshold found: -20 mV, +1 mV, +20 mV, -1 mV
voffset offset 0 pwl(0 0 375.4n 0 375.6n -0.02 415.4n -0.02 415.6n 0.001 455.4n 0.001 455.6n 0.02
+ 495.4n 0.02 495.6n -0.001)

binp source_p 0 v = 0.4 + (v(est) + v(offset)) / 2
binn source_n 0 v = 0.4 - (v(est) + v(offset)) / 2
rsp source_p pad_p 50
rsn source_n pad_n 50

* clocks, 200 ps edges through 50 ohm, one conversion every 40 ns
* P1E falls at 10 ns and every 40 ns after, P1 0.5 ns later, P2 from 13 to 18 ns, then P1 and P1E
* again from 20.5 ns, as in the bisection deck. Each P1E fall stands for 97 ns of a real conversion.
vp1 p1_src 0 pulse({vdd} 0 10.4n 0.2n 0.2n 9.8n 40n)
vp1e p1e_src 0 pulse({vdd} 0 9.9n 0.2n 0.2n 10.3n 40n)
vp2 p2_src 0 pulse(0 {vdd} 12.9n 0.2n 0.2n 4.8n 40n)
rp1 p1_src p1 50
rp1e p1e_src p1e 50
rp2 p2_src p2 50
vtest test 0 0
vforce force 0 0
vfval fval 0 0

xcontrol vdd_dac 0 p1 p1e p2 test d force fval c1 c1b c1e c1eb c2 c2b rh rhb rl rlb stb tst tstb dout dacctl
xdut vdd_cmp 0 in_p in_n stb pbc d db comp
cdb db 0 2f

* the stage's input network while P1 is high: test mux, sampling switches, capacitor array and
* top-plate switches, as in cells/mdac_stage.spice; the outputs are shorted at VCMO by sw_out
xmux pad_p pad_n padp_level padn_level tst tstb in_p in_n vdd_dac 0 testmux
vpadp padp_level 0 0.4
vpadn padn_level 0 0.4
xsin1p in_p b1p c1 c1b vdd_dac 0 tgate wn=18 wp=1
xsin2p in_p b2p c1 c1b vdd_dac 0 tgate wn=18 wp=1
xsin1n in_n b1n c1 c1b vdd_dac 0 tgate wn=18 wp=1
xsin2n in_n b2n c1 c1b vdd_dac 0 tgate wn=18 wp=1
xcap x_p b1p b2p out x_n b1n b2n out 0 capdac
vout out 0 0.65
xstopp x_p vcmi c1e c1eb vdd_dac 0 tgate wn=1 wp=36
xstopn x_n vcmi c1e c1eb vdd_dac 0 tgate wn=1 wp=36
* OTA input pair and wiring at X, estimate
cxp x_p 0 0.2p
cxn x_n 0 0.2p
* input wiring, as in the stage (estimate)
cwinp in_p 0 20f
cwinn in_n 0 20f
* the clock loads of the switches not drawn here (reference switches, sw_cm, sw_out, CMFB), estimates
cc2 c2 0 40f
cc2b c2b 0 40f
crh rh 0 30f
crhb rhb 0 30f
crl rl 0 30f
crlb rlb 0 30f

.control
save vdd_cmp d stb in_p in_n source_p source_n est xdut.preamp_p xdut.preamp_n xdut.tail i(vcmp)

* One transient and no reset, so the mismatch drawn when the deck was read holds throughout, and the
* bisection deck's check that it held across resets has nothing to compare here. preamp_zero_mv is
* printed so that the draws of the two decks can be compared sample by sample.
tran 0.2n 535n
let half = v(vdd_cmp)[0] / 2
let input_diff = v(in_p) - v(in_n)
let source_diff = v(source_p) - v(source_n)
let preamp_out = v(xdut.preamp_p) - v(xdut.preamp_n)

* operating point: zero input, sampling phase
let tail_vds_mv = 1000 * (v(vdd_cmp)[0] - v(xdut.tail)[0])
let preamp_zero_mv = 1000 * preamp_out[0]

* the ten steps, as the bisection would take them
* The input at each sampling instant must be the bisection's middle to within a microvolt. d is read
* 4.9 ns after P1E falls, as the bisection deck reads it, and must sit at the same rail then and after
* P2 falls, because next settles on the value d has late in P2. Without mismatch the first conversion
* at zero input can take until P2 to resolve.
set lower = -0.025
set upper = 0.025
set followed = ( )
set settled = ( )
let step = 0
repeat 10
  let sampled = 10e-9 + 40e-9 * step
  let read = sampled + 4.9e-9
  let after = sampled + 8.3e-9
  meas tran applied find source_diff at=$&sampled
  meas tran decided find v(d) at=$&read
  meas tran kept find v(d) at=$&after
  let middle = ($lower + $upper) / 2
  set middle_value = "$&middle"
  if abs(applied - middle) lt 1e-6
    set followed = ( $followed 1 )
  end
  let same = (decided - half) * (kept - half) gt 0
  if abs(decided - half) gt 0.8 * half and abs(kept - half) gt 0.8 * half and same
    set settled = ( $settled 1 )
  end
  if decided gt half
    set upper = "$middle_value"
  else
    set lower = "$middle_value"
  end
  let step = step + 1
end
let threshold = ($lower + $upper) / 2
set threshold_value = "$&threshold"
meas tran found find v(est) at=400n
if abs(found - threshold) lt 1e-6
  set followed = ( $followed 1 )
end

* 1 mV above the threshold, after 20 mV below it
meas tran decided_up find v(d) at=454.9n
meas tran out_up find preamp_out at=449.9n
let strobe_up = -1
let d_up = -1
meas tran strobe_up when v(stb)=$&half rise=1 td=445n
meas tran d_up when v(d)=$&half rise=1 td=445n

* kickback on the comparator inputs, from just before the strobe
let input_cm = (v(in_p) + v(in_n)) / 2
meas tran diff_before find input_diff at=450.2n
meas tran diff_high max input_diff from=450.2n to=455n
meas tran diff_low min input_diff from=450.2n to=455n
meas tran cm_before find input_cm at=450.2n
meas tran cm_high max input_cm from=450.2n to=455n
meas tran cm_low min input_cm from=450.2n to=455n
let kick_diff_mv = 1000 * max(diff_high - diff_before, diff_before - diff_low)
let kick_cm_mv = 1000 * max(cm_high - cm_before, cm_before - cm_low)

* 1 mV below the threshold, after 20 mV above it
meas tran decided_down find v(d) at=534.9n
meas tran out_down find preamp_out at=529.9n
let strobe_down = -1
let d_down = -1
meas tran strobe_down when v(stb)=$&half rise=1 td=525n
meas tran d_down when v(d)=$&half fall=1 td=525n
meas tran comp_current avg i(vcmp) from=498n to=535n

* figures
* The conversion times count from the P1E fall of that conversion, which stands for 97 ns.
let preamp_gain = (out_down - out_up) / 0.002
let comp_ua = -1e6 * comp_current
print tail_vds_mv preamp_zero_mv preamp_gain comp_ua kick_diff_mv kick_cm_mv
* d must follow the strobe within the 5 ns read after each P1E fall
let up_found = strobe_up gt 0 and d_up gt strobe_up and d_up lt 455e-9
let down_found = strobe_down gt 0 and d_down gt strobe_down and d_down lt 535e-9
let toggled = up_found and down_found
if toggled
  let up_ns = 1e9 * (d_up - strobe_up)
  let down_ns = 1e9 * (d_down - strobe_down)
  let decision_ns = max(up_ns, down_ns)
  let d_valid_ns = max(1e9 * (d_up - 400e-9), 1e9 * (d_down - 480e-9)) + 47
  print decision_ns d_valid_ns
end

let bracket_margin = 0.025 - abs(threshold)
let held = $#followed
let sure = $#settled
let right = decided_up gt half and decided_down lt half
if held lt 11
  echo "ERROR: the input at a sampling instant was not the bisection's middle; no threshold"
else
  if sure lt 10
    echo "ERROR: d was not at a rail when the search read it; no threshold"
  else
    if bracket_margin lt 0.0002
      echo "ERROR: the threshold lies outside the search range of +/-25 mV; no threshold"
    else
      if right eq 0 or toggled eq 0
        echo "ERROR: a decision 1 mV from the threshold came out wrong; no threshold"
      else
        let threshold_mv = 1000 * threshold
        print threshold_mv
      end
    end
  end
end
.endc
.end
