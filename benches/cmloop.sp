output common-mode loop of the stage, two probes in phase at the OTA outputs, in P2, in P1 and in both gaps
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb otap otan voutp voutn pbc
+ pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

* probes: series voltage from the OTA output to the rest of the output net, current into the rest
vinjp voutp otap dc 0 ac 0
vinjn voutn otan dc 0 ac 0
iinjp 0 voutp dc 0 ac 0
iinjn 0 voutn dc 0 ac 0

.control
set wr_vecnames
set wr_singlescale
op
let vtop = v(VDD)
set supply = $&vtop

* Each configuration takes an operating point, its levels, then the two probe runs in phase. P1 and the
* gap run without the next-stage load, because its sampling switch is open by then.
foreach index 1 2 3 4
  if $index = 1
    set phase = p2
  end
  if $index = 2
    set phase = p1
    alter vc1 dc = $supply
    alter vc1b dc = 0
    alter vc1e dc = $supply
    alter vc1eb dc = 0
    alter vc2 dc = 0
    alter vc2b dc = $supply
    alter vrh dc = 0
    alter vrhb dc = $supply
    alter @rloadp[resistance] = 1e15
    alter @rloadn[resistance] = 1e15
  end
  if $index = 3
    set phase = gap
    alter vc1 dc = 0
    alter vc1b dc = $supply
    alter vc1e dc = 0
    alter vc1eb dc = $supply
  end
  if $index = 4
    * after P2 the shorted outputs pull the floating top plates apart through Cf: 0.18 V a side after a
    * full-scale residue (Cf over Cf and 0.2 pF at X), which steers the input pair
    set phase = gap_steered
    alter vsplitp dc = -0.18
    alter vsplitn dc = 0.18
  end

  * Each operating point here falls back from Newton to gmin stepping, which can land in a second
  * solution of the frozen bench: at ss_cold the steered gap was found with the outputs 0.64 V above VCMO
  * and ctl at 1.46 V, while a split of 0.175 V a side sits 19 mV above VCMO and the running stage never
  * goes there. Such a point is solved again by source stepping, which the ac run below then uses too.
  option gminsteps=1
  op
  if abs((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) gt 0.2
    option gminsteps=0
    op
  end
  if abs((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) gt 0.2
    echo Error: the operating point is latched with the outputs far from VCMO
  end
  let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
  if unsettled gt 1e-6
    echo Error: the operating point did not settle
  end
  let outcm_{$phase}_mv = ((v(voutp) + v(voutn)) / 2 - v(xdut.vcmo)) * 1e3
  let fold_{$phase} = v(xdut.xota.fp)
  let pgate_{$phase} = v(pgp)
  let ngate_{$phase} = v(ngp)
  let ctl_{$phase} = v(xdut.xota.ctl)
  print outcm_{$phase}_mv fold_{$phase} pgate_{$phase} ngate_{$phase} ctl_{$phase}

  alter @iinjp[acmag] = 0
  alter @iinjn[acmag] = 0
  alter @vinjp[acmag] = 1
  alter @vinjn[acmag] = 1
  ac dec 40 1k 10g
  let ap = v(otap)
  let an = v(otan)
  let bp = v(voutp)
  let bn = v(voutn)
  let iap = i(vinjp)
  let ian = i(vinjn)
  wrdata cm_{$phase}_v.txt ap an bp bn iap ian

  alter @vinjp[acmag] = 0
  alter @vinjn[acmag] = 0
  alter @iinjp[acmag] = 1
  alter @iinjn[acmag] = 1
  ac dec 40 1k 10g
  let ap = v(otap)
  let an = v(otan)
  let bp = v(voutp)
  let bn = v(voutn)
  let iap = i(vinjp)
  let ian = i(vinjn)
  wrdata cm_{$phase}_i.txt ap an bp bn iap ian
end
.endc
.end
