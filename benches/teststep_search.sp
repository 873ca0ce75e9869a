threshold of the whole stage by successive approximation in one transient (first deck of the teststep bench)
.include ../cells/mdac_stage.spice
.include stage_bench.inc
.param span = 6m

xdut VDD 0 VINP VINN PADP PADN TEST REFP REFN IBIAS CMBIAS P1 P1E P2 FORCE FVAL VOUTP VOUTN DOUT mdac_stage
xloadp VOUTP 0 nextstage
xloadn VOUTN 0 nextstage

* search register
* est holds the middle of the bracket, 0 at the operating point. While P2 is high, next is driven to
* est plus step, down if DOUT is high, and while P1 is high est follows next, so the input moves at the
* start of the sampling phase and has settled long before P1E falls. step is zero for the two end checks,
* then span/2, halving at every conversion. The control script brackets the threshold from the same
* decisions and checks the input against it at every sampling instant.
* The 10 fF capacitors hold less charge than ngspice's charge tolerance, so the register never sets the
* time step.
vstep step 0 pwl(0 0 167.4n 0 167.6n {span/2} 267.4n {span/2} 267.6n {span/4} 367.4n {span/4}
+ 367.6n {span/8} 467.4n {span/8} 467.6n {span/16} 567.4n {span/16} 567.6n {span/32} 667.4n {span/32}
+ 667.6n {span/64} 767.4n {span/64} 767.6n {span/128})
bnext 0 next i = 50u * v(p2_src) / {vdd} * (v(est) + v(step) * tanh(50 * (0.5 * {vdd} - v(DOUT))) - v(next))
cnext next 0 10f
rnext next 0 1e12
best 0 est i = 20u * v(p1_src) / {vdd} * (v(next) - v(est))
cest est 0 10f
rest est 0 1e12

* end checks, +span first
* At ss_cold the stage leans about 80 uV towards its previous decision. The first trial, which sets the
* sign, follows the -span check, so that it sees DOUT low as a lone conversion from the operating point
* does.
voffset offset 0 pwl(0 {span} 67.4n {span} 67.6n {-span} 167.4n {-span} 167.6n 0)

* input est + offset around 0.4 V; pads at zero differential; normal mode
binp vinp_src 0 v = 0.4 + (v(est) + v(offset)) / 2
rinp vinp_src VINP 50
binn vinn_src 0 v = 0.4 - (v(est) + v(offset)) / 2
rinn vinn_src VINN 50
vpadp padp_src 0 0.4
rpadp padp_src PADP 50
vpadn padn_src 0 0.4
rpadn padn_src PADN 50
vtest test_src 0 0
rtest test_src TEST 50
vforce force_src 0 0
rforce force_src FORCE 50
vfval fval_src 0 0
rfval fval_src FVAL 50

* clocks through 50 ohm, 200 ps edges, 100 ns conversions
* The run starts in the sampling phase, so that the operating point puts the top plates at VCMI. P1E
* falls at 17 ns and every 100 ns after, and P2 rises 3 ns later. Nothing moves before the first fall,
* so it comes early.
vp1 p1_src 0 pulse({vdd} 0 17.4n 0.2n 0.2n 49.8n 100n)
rp1 p1_src P1 50
vp1e p1e_src 0 pulse({vdd} 0 16.9n 0.2n 0.2n 50.3n 100n)
rp1e p1e_src P1E 50
vp2 p2_src 0 pulse(0 {vdd} 19.9n 0.2n 0.2n 44.8n 100n)
rp2 p2_src P2 50

.control
set num_threads=1
save v(DOUT) v(VDD) v(vinp_src) v(vinn_src)

tran 100p 840n
let half = v(VDD)[0] / 2
let source_diff = v(vinp_src) - v(vinn_src)

* nine conversions: +6 mV, -6 mV, then seven halvings of 12 mV
* The input at every sampling instant must be the middle of the bracket (or the end checked) to within
* a microvolt, and DOUT must be at a logic level 18 ns later.
let lower = -0.006
let upper = 0.006
let followed = 0
let settled = 0
let low_end = 0
let high_end = 0
set decisions = ( )
let conversion = 0
repeat 9
  let sampled = 17e-9 + 100e-9 * conversion
  let read = sampled + 18e-9
  let applied = 1
  let decision = half
  meas tran applied find source_diff at=$&sampled
  meas tran decision find v(DOUT) at=$&read
  let level = decision / v(VDD)[0]
  let decided = level gt 0.5
  if level lt 0.2 or level gt 0.8
    let settled = settled + 1
  end
  if decided
    set decisions = ( $decisions 1 )
  else
    set decisions = ( $decisions 0 )
  end
  if conversion eq 0
    let expected = upper
    let high_end = decided
  else
    if conversion eq 1
      let expected = lower
      let low_end = decided eq 0
    else
      let expected = (lower + upper) / 2
      if decided
        let upper = expected
      else
        let lower = expected
      end
    end
  end
  if abs(applied - expected) lt 1e-6
    let followed = followed + 1
  end
  let conversion = conversion + 1
end
echo teststep_search: decisions $decisions

if followed lt 9
  echo "ERROR: the input at a sampling instant was not the search's value; no threshold"
  quit 1
end
if settled lt 9
  echo "ERROR: DOUT was not at a logic level when the search read it; no threshold"
  quit 1
end
if high_end eq 0
  echo "ERROR: the stage decides 0 at +6 mV; no threshold"
  quit 1
end
if low_end eq 0
  echo "ERROR: the stage decides 1 at -6 mV; no threshold"
  quit 1
end
let threshold_found_mv = (lower + upper) / 2 * 1e3
print threshold_found_mv
quit 0
.endc
.end
