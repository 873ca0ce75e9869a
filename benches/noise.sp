input-referred noise estimate from .noise in the amplify and sampling configurations
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb voutp voutn voutp voutn pbc
+ pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

* Charge held on the top plates when P1E falls, over Cf: the residue it leaves after the amplify phase.
* Cs1 = Cs2 = 0.95 pF, Cf = 1 pF. The 0.43 pF at each X is an estimate from the sampling operating point
* at tt: the input device's gate (0.38 pF, 0.37 to 0.40 pF over the corners), sw_top's junction and
* overlap (32 fF) and the wiring (15 fF).
bheld held 0 v = 0.95*(v(xdut.xp)-v(xdut.b1p)) + 0.95*(v(xdut.xp)-v(xdut.b2p)) + (v(xdut.xp)-v(voutp))
+ + 0.43*v(xdut.xp) - 0.95*(v(xdut.xn)-v(xdut.b1n)) - 0.95*(v(xdut.xn)-v(xdut.b2n)) - (v(xdut.xn)-v(voutn))
+ - 0.43*v(xdut.xn)

.control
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

* amplify: the output noise at the end of P2, over the closed loop's whole band
noise v(voutp,voutn) vrefp dec 20 1k 20g
setplot noise2
let amplify_out_uv = onoise_total * 1e6
print amplify_out_uv
set amplify = $&amplify_out_uv

* sampling: P1 and P1E high, outputs shorted; the noise frozen at P1E's fall
alter vc1 dc = $supply
alter vc1b dc = 0
alter vc1e dc = $supply
alter vc1eb dc = 0
alter vc2 dc = 0
alter vc2b dc = $supply
alter vrh dc = 0
alter vrhb dc = $supply
op
let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
if unsettled gt 1e-6
  echo Error: the operating point did not settle
end
let outcm_sampling_mv = ((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) * 1e3
print outcm_sampling_mv
noise v(held) vrefp dec 20 1k 20g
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
