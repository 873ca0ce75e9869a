comparator threshold by bisection, with the real strobe and the stage's input network
.include ../cells/testmux.spice

.param test_diff=0 prime_diff=0

* supplies, comparator on its own so that its current can be read
vcmp vdd_cmp 0 {vdd}
vdac vdd_dac 0 {vdd}
vbias vdd_bias 0 {vdd}

* bias block on the bench current, for pbc and VCMI
vbench vbench 0 {vdd}
ibias vbench ibias 20u
ccmbias cmbias 0 2p
xbias vdd_bias 0 ibias cmbias vcmo vcmi pbc nbias pbias pfold nbot pcas ncas vrp vrn bias

* Every step starts from the operating point at zero input, in the sampling phase, where the
* preamplifier offset is read as the mismatch check. Then one short conversion at prime_diff and one
* at test_diff. The second P1E falls at 50 ns, which stands for 97 ns of a real conversion.
vinp source_p 0 pwl(0 0.4 0.4n 0.4 0.6n {0.4+prime_diff/2} 13.9n {0.4+prime_diff/2} 14.1n {0.4+test_diff/2})
vinn source_n 0 pwl(0 0.4 0.4n 0.4 0.6n {0.4-prime_diff/2} 13.9n {0.4-prime_diff/2} 14.1n {0.4-test_diff/2})
rsp source_p pad_p 50
rsn source_n pad_n 50

* clocks, 200 ps edges through 50 ohm
* P1 and P1E are high until 10 ns, P2 from 13 to 18 ns, then P1 and P1E again from 20.5 ns.
vp1 p1_src 0 pwl(0 {vdd} 10.4n {vdd} 10.6n 0 20.4n 0 20.6n {vdd} 50.4n {vdd} 50.6n 0)
vp1e p1e_src 0 pwl(0 {vdd} 9.9n {vdd} 10.1n 0 20.4n 0 20.6n {vdd} 49.9n {vdd} 50.1n 0)
vp2 p2_src 0 pwl(0 0 12.9n 0 13.1n {vdd} 17.9n {vdd} 18.1n 0 52.9n 0 53.1n {vdd})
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
save vdd_cmp d stb in_p in_n xdut.preamp_p xdut.preamp_n xdut.tail i(vcmp)
set lower = -0.025
set upper = 0.025
set first_step = 1
set check_held = ( )
set decided_right = ( )

* bisection, 10 steps of the differential input
* The preamplifier output at the operating point, before any input, must be the same in every
* step. If reset drew the mismatch anew, it would move by millivolts.
repeat 10
  let middle = ($lower + $upper) / 2
  set middle_value = "$&middle"
  alterparam test_diff = $middle_value
  reset
  tran 0.2n 55n
  let preamp_out = v(xdut.preamp_p) - v(xdut.preamp_n)
  let check = preamp_out[0]
  meas tran decided find v(d) at=54.9n
  if $first_step
    set first_step = 0
    set check_reference = "$&check"
    let tail_vds = 1000 * (v(vdd_cmp)[0] - v(xdut.tail)[0])
    set tail_vds_value = "$&tail_vds"
  end
  let drift = abs(check - $check_reference)
  if drift < 1e-6
    set check_held = ( $check_held 1 )
  end
  if decided > 0.5 * v(vdd_cmp)[0]
    set upper = "$middle_value"
  else
    set lower = "$middle_value"
  end
end
let threshold = ($lower + $upper) / 2
set threshold_value = "$&threshold"

* 1 mV either side of the threshold, each after a 20 mV conversion of the other sign, so that d toggles
let step_up = $threshold_value + 0.001
let prime_up = $threshold_value - 0.02
set step_up_value = "$&step_up"
set prime_up_value = "$&prime_up"
alterparam test_diff = $step_up_value
alterparam prime_diff = $prime_up_value
reset
tran 50p 55n
let preamp_out = v(xdut.preamp_p) - v(xdut.preamp_n)
let check = preamp_out[0]
meas tran decided find v(d) at=54.9n
meas tran out_up find preamp_out at=49.9n
let half = v(vdd_cmp)[0] / 2
let strobe_up = 1
let d_up = 2
meas tran strobe_up when v(stb)=$&half rise=1 td=45n
meas tran d_up when v(d)=$&half rise=1 td=45n
let drift = abs(check - $check_reference)
if drift < 1e-6
  set check_held = ( $check_held 1 )
end
if decided > half
  set decided_right = ( $decided_right 1 )
end

* kickback on the comparator inputs, from just before the strobe
let input_diff = v(in_p) - v(in_n)
let input_cm = (v(in_p) + v(in_n)) / 2
meas tran diff_before find input_diff at=50.2n
meas tran diff_high max input_diff from=50.2n to=55n
meas tran diff_low min input_diff from=50.2n to=55n
meas tran cm_before find input_cm at=50.2n
meas tran cm_high max input_cm from=50.2n to=55n
meas tran cm_low min input_cm from=50.2n to=55n
let kick_diff = max(diff_high - diff_before, diff_before - diff_low)
let kick_cm = max(cm_high - cm_before, cm_before - cm_low)
set kick_diff_value = "$&kick_diff"
set kick_cm_value = "$&kick_cm"

let up_ns = 1e9 * (d_up - strobe_up)
let up_valid = 1e9 * d_up + 47
set out_up_value = "$&out_up"
set up_ns_value = "$&up_ns"
set up_valid_value = "$&up_valid"

let step_down = $threshold_value - 0.001
let prime_down = $threshold_value + 0.02
set step_down_value = "$&step_down"
set prime_down_value = "$&prime_down"
alterparam test_diff = $step_down_value
alterparam prime_diff = $prime_down_value
reset
tran 50p 55n
let preamp_out = v(xdut.preamp_p) - v(xdut.preamp_n)
let check = preamp_out[0]
meas tran decided find v(d) at=54.9n
meas tran out_down find preamp_out at=49.9n
let half = v(vdd_cmp)[0] / 2
let strobe_down = 1
let d_down = 2
meas tran strobe_down when v(stb)=$&half rise=1 td=45n
meas tran d_down when v(d)=$&half fall=1 td=45n
let drift = abs(check - $check_reference)
if drift < 1e-6
  set check_held = ( $check_held 1 )
end
if decided < half
  set decided_right = ( $decided_right 1 )
end
meas tran comp_current avg i(vcmp) from=18n to=55n
let down_ns = 1e9 * (d_down - strobe_down)
let down_valid = 1e9 * d_down + 47

* figures, with decision times of 1e9 ns where d never toggled
let preamp_gain = (out_down - $out_up_value) / 0.002
compose decision_times values $&down_ns $up_ns_value
compose valid_times values $&down_valid $up_valid_value
let decision_ns = vecmax(decision_times)
let d_valid_ns = vecmax(valid_times)
let tail_vds_mv = $tail_vds_value
let comp_ua = -1e6 * comp_current
let kick_diff_mv = 1000 * $kick_diff_value
let kick_cm_mv = 1000 * $kick_cm_value
let preamp_zero_mv = 1000 * $check_reference
print tail_vds_mv preamp_zero_mv preamp_gain decision_ns d_valid_ns comp_ua kick_diff_mv kick_cm_mv
let bracket_margin = 0.025 - abs($threshold_value)
let held = $#check_held
let right = $#decided_right
if held < 12
  echo "ERROR: the preamplifier offset at zero input changed between steps, so the mismatch draw did not hold; no threshold"
else
  if bracket_margin < 0.0002
    echo "ERROR: the threshold lies outside the search range of +/-25 mV; no threshold"
  else
    if right < 2
      echo "ERROR: a decision 1 mV from the threshold came out wrong; no threshold"
    else
      let threshold_mv = 1000 * $threshold_value
      print threshold_mv
    end
  end
end
.endc
.end
