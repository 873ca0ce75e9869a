input-referred noise estimate from .noise in the amplify and sampling configurations
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vipa vina REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb voutp voutn voutp voutn pbc
+ pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

* the sampling network as in the stage: the input reaches the array through the testmux, and the
* comparator's input pair hangs on it with its latch held in reset
vtst tst 0 0
vtstb tstb 0 {vdd}
vpad pad_src 0 0.4
rpadp pad_src padp 50
rpadn pad_src padn 50
xmux vip vin padp padn tst tstb vipa vina VDD 0 testmux
vstb stb 0 0
xcomp VDD 0 vipa vina stb pbc d db comp
.nodeset v(d)=0 v(db)={vdd}

* one 50 fF unit of the array, read for the corner's capacitance
xunit unit_top 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
vunit unit_top 0 0

* differential test current into the top plates, for their parasitic capacitance; no noise
iprobep 0 xdut.xp dc 0 ac 1
iproben 0 xdut.xn dc 0 ac -1

* Charge held on the top plates when P1E falls, over Cf: the residue it leaves after the amplify phase.
* Cs1/Cf and Cs2/Cf are 19/20 at every corner, because all three are built of the same unit. Cp/Cf is
* set by the control block from the corner's measured Cp and unit before the sampling run. Cp is taken
* to ground.
vcp cp_ratio 0 0
bheld held 0 v = 0.95*(2*v(xdut.xp) - v(xdut.b1p) - v(xdut.b2p)) + v(xdut.xp) - v(voutp) + v(cp_ratio)*v(xdut.xp)
+ - 0.95*(2*v(xdut.xn) - v(xdut.b1n) - v(xdut.b2n)) - v(xdut.xn) + v(voutn) - v(cp_ratio)*v(xdut.xn)

* Switch copies for the amplify phase. The kit's MOS models give a conducting switch at Vds = 0 less
* thermal noise than 4kT times its conductance, so each switch half that conducts in P2 is copied onto a
* node of its own at the stage's level, its partner held off. measure/noise.py scales the stage device's
* share by 4kTR over the copy's noise density at 1 Hz, with R read from a 1 A test current.
vlevel_refp level_refp 0 0.65
vlevel_refn level_refn 0 0.15
vlevel_cm level_cm 0 0.4
xrep_xrhp_xmn level_refp z_xrhp_xmn VDD VDD VDD 0 sw_refp
xrep_xrhp_xmp level_refp z_xrhp_xmp 0 0 VDD 0 sw_refp
xrep_xrhn_xmn level_refn z_xrhn_xmn VDD VDD VDD 0 sw_refn
xrep_xrhn_xmp level_refn z_xrhn_xmp 0 0 VDD 0 sw_refn
xrep_xscm_xmn level_cm z_xscm_xmn VDD VDD VDD 0 sw_cm
xrep_xscm_xmp level_cm z_xscm_xmp 0 0 VDD 0 sw_cm
itest_xrhp_xmn 0 z_xrhp_xmn dc 0 ac 1
itest_xrhp_xmp 0 z_xrhp_xmp dc 0 ac 1
itest_xrhn_xmn 0 z_xrhn_xmn dc 0 ac 1
itest_xrhn_xmp 0 z_xrhn_xmp dc 0 ac 1
itest_xscm_xmn 0 z_xscm_xmn dc 0 ac 1
itest_xscm_xmp 0 z_xscm_xmp dc 0 ac 1
bcopies copies 0 v = v(z_xrhp_xmn) + v(z_xrhp_xmp) + v(z_xrhn_xmn) + v(z_xrhn_xmp) + v(z_xscm_xmn) + v(z_xscm_xmp)
vcopies_in copies_in 0 dc 0 ac 1

* the corner's temperature, for the sampling floor
btemperature temperature 0 v = temper

.control
let band_low_hz = 1e3
let band_high_hz = 20e9
set band_low = $&band_low_hz
set band_high = $&band_high_hz
print band_low_hz band_high_hz

op
let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
if unsettled gt 1e-6
  echo Error: the operating point did not settle
end
let vtop = v(VDD)
set supply = $&vtop
let outcm_mv = ((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) * 1e3
let fold_p = v(xdut.xota.fp)
let pgate_p = v(pgp)
let ngate_p = v(ngp)
print outcm_mv fold_p pgate_p ngate_p
let temperature_c = v(temperature)
set temperature = $&temperature_c
let levels = vector(3)
let levels[0] = v(xdut.b1p)
let levels[1] = v(xdut.b1n)
let levels[2] = v(xdut.b2p)
set level_values = ( $&levels )
let unit_ff = @c.xunit.c1[capacitance] * 1e15
print unit_ff
set unit = $&unit_ff

* amplify: the output noise at the end of P2, over the closed loop's whole band, with each device's share
noise v(voutp,voutn) vrefp dec 20 $band_low $band_high 1
setplot noise2
let amplify_out_uv = onoise_total * 1e6
print amplify_out_uv
set amplify = $&amplify_out_uv
set wr_vecnames
set wr_singlescale
wrdata noise_amplify.txt all

* Top plates floating in the sampling configuration: the part of the test current that the array does
* not take is the parasitic Cp. Cf's share is taken from its own voltage, because the outputs sit on
* the output short's resistance and Cf alone would read several times larger through the OTA's gain.
alter vc1 dc = $supply
alter vc1b dc = 0
alter vc2 dc = 0
alter vc2b dc = $supply
alter vrh dc = 0
alter vrhb dc = $supply
op
ac lin 1 1meg 1meg
let top = v(xdut.xp) - v(xdut.xn)
let sampling_side = 2 * top - v(xdut.b1p) + v(xdut.b1n) - v(xdut.b2p) + v(xdut.b2n)
let feedback_side = top - v(voutp) + v(voutn)
let charge = 2 / j(2 * pi * 1e6) - $unit * 1e-15 * (19 * sampling_side + 20 * feedback_side)
let top_parasitic_ff = real(charge / top) * 1e15
print top_parasitic_ff
set parasitic = $&top_parasitic_ff
if top_parasitic_ff lt 0
  echo Error: the top plates measured less than the array
end

* sampling: P1 and P1E high, outputs shorted; the noise frozen at P1E's fall
alter vc1e dc = $supply
alter vc1eb dc = 0
alter vcp dc = $parasitic / (20 * $unit)
op
let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
if unsettled gt 1e-6
  echo Error: the operating point did not settle
end
let outcm_sampling_mv = ((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) * 1e3
print outcm_sampling_mv
noise v(held) vrefp dec 20 $band_low $band_high 1
setplot noise4
let sampling_out_uv = onoise_total * 1e6
print sampling_out_uv
wrdata noise_sampling.txt all

* the sampling floor's inputs: the corner's temperature, unit and top-plate parasitic
let temperature_c = $temperature
let unit_capacitance_ff = $unit
let top_parasitic_capacitance_ff = $parasitic
wrdata noise_network.txt temperature_c unit_capacitance_ff top_parasitic_capacitance_ff

* switch copies at the amplify phase's levels: R at 1 Hz, then each copy's noise density there
alter vlevel_refp dc = $level_values[1]
alter vlevel_refn dc = $level_values[2]
alter vlevel_cm dc = $level_values[3]
ac lin 1 1 1
let r_xrhp_xmn = real(v(z_xrhp_xmn))
let r_xrhp_xmp = real(v(z_xrhp_xmp))
let r_xrhn_xmn = real(v(z_xrhn_xmn))
let r_xrhn_xmp = real(v(z_xrhn_xmp))
let r_xscm_xmn = real(v(z_xscm_xmn))
let r_xscm_xmp = real(v(z_xscm_xmp))
wrdata noise_copies_resistance.txt r_xrhp_xmn r_xrhp_xmp r_xrhn_xmn r_xrhn_xmp r_xscm_xmn r_xscm_xmp
noise v(copies) vcopies_in lin 1 1 1 1
setplot noise5
wrdata noise_copies_density.txt all
.endc
.end
