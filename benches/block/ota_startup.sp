OTA start-up: supply ramp with clocks running, then 25 conversions of the same step
.include ota_common.inc

xdut vddo 0 xn xp outp outn outp outn vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas vrp vrn
+ pgp pgn pgp pgn ngp ngn ngp ngn ota

* sw_top (P1E) and sw_out, which shorts the outputs while P2 is low; no
* bench-only DC path here, so the CMFB starts where power-up leaves it
XTOPP xp vcmi p1e p1eb vddo 0 benchtg
XTOPN xn vcmi p1e p1eb vddo 0 benchtg
XOUT outp outn c2b c2 vddo 0 benchtg

* supplies and IBIAS ramp up over 1 us
VRAMP ramp 0 pwl(0 0 1u 1)
BDDO vddo 0 v={vdd}*v(ramp)
BDDB vddb 0 v={vdd}*v(ramp)
BIB vddb ibias i=20u*v(ramp)

* 100 ns conversions: P1 0 to 50 ns, P1E to 49.5 ns, P2 52.5 to 97.5 ns;
* clocks follow the ramping supply
VU1 u1 0 pulse(0 1 0 200p 200p 49.8n 100n)
VU1E u1e 0 pulse(0 1 0 200p 200p 49.3n 100n)
VU2 u2 0 pulse(0 1 52.5n 200p 200p 44.8n 100n)
BC1 c1 0 v=v(vddo)*v(u1)
BC1B c1b 0 v=v(vddo)*(1-v(u1))
BP1E p1e 0 v=v(vddo)*v(u1e)
BP1EB p1eb 0 v=v(vddo)*(1-v(u1e))
BC2 c2 0 v=v(vddo)*v(u2)
BC2B c2b 0 v=v(vddo)*(1-v(u2))

* Cs1 bottoms take the input (0.4 V) in P1 and REFP/REFN in P2 (D = 1)
VU3 u3 0 pulse(0 1 52.6n 200p 200p 44.8n 100n)
BB1P s1p 0 v=0.4+0.25*v(u3)
BB1N s1n 0 v=0.4-0.25*v(u3)
RB1P s1p b1p 150
RB1N s1n b1n 150
VB2 s2 0 0.4
RB2P s2 b2p 150
RB2N s2 b2n 150

.control
save v(outp) v(outn) v(pgp) v(pgn) v(ngp) v(ngn) v(xdut.fp) v(xdut.fn) v(xdut.sp) v(xdut.sn) v(xdut.ctl) v(vcmo) v(vcmi) v(vddo)
tran 50p 3.55u
let vd = v(outp)-v(outn)
let res = vector(25)
let k = 0
while k < 25
  let tk = 1.0525e-6 + k*100e-9 + 44.9e-9
  meas tran vk find vd at=$&tk
  let res[k] = vk
  let k = k + 1
end
let last = res[24]
let conv = 0
let k = 0
while k < 25
  if abs(res[k] - last) > 0.5e-3
    let conv = k + 1
  end
  let k = k + 1
end
let startup_conversions = conv
let final_step_v = last
print startup_conversions final_step_v
let first_step_v = res[0]
print first_step_v
let outcm = (v(outp)+v(outn))/2
let pgcm = (v(pgp)+v(pgn))/2
let ngcm = (v(ngp)+v(ngn))/2
let foldcm = (v(xdut.fp)+v(xdut.fn))/2
let srccm = (v(xdut.sp)+v(xdut.sn))/2
meas tran out_cm_end find outcm at=3.5u
meas tran pgate_cm_end find pgcm at=3.5u
meas tran ngate_cm_end find ngcm at=3.5u
meas tran fold_cm_end find foldcm at=3.5u
meas tran src_cm_end find srccm at=3.5u
meas tran ctl_end find v(xdut.ctl) at=3.5u
.endc
.end
