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
noise v(held) vrefp dec 20 $band_low $band_high
setplot noise4
let sampling_out_uv = onoise_total * 1e6
print sampling_out_uv
set sampling = $&sampling_out_uv

* both referred to the input through the stage gain of 1.9
let input_uv_rms = sqrt($amplify^2 + $sampling^2) / 1.9
let amplify_input_uv = $amplify / 1.9
let sampling_input_uv = $sampling / 1.9
print input_uv_rms amplify_input_uv sampling_input_uv
.endc
.end
