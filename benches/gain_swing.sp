DC gain of the OTA in the stage's amplify setting with the differential output held at +0.55 V and -0.55 V
.include ../cells/mdac_stage.spice
.include amplify.inc

xdut VDD 0 vip vin REFP REFN IBIAS CMBIAS c1 c1b c1e c1eb c2 c2b rh rhb rl rlb voutp voutn voutp voutn pbc
+ pgp pgn pgp pgn ngp ngn ngp ngn mdac_core

.control
set faults = ( )
* The top-plate paths hold the differential output at each extreme, and each operating point starts from a
* guess at its own output levels.
foreach swing 0.55 -0.55
  alterparam output_swing = $swing
  reset
  alter @vrefp[acmag] = 0.5
  alter @vrefn[acmag] = 0.5
  alter @vrefn[acphase] = 180
  op
  let unsettled = abs(v(servo) - v(xdut.xota.ctl)) + abs(v(trimp) - v(xdut.xp)) + abs(v(trimn) - v(xdut.xn))
  if unsettled gt 1e-6
    set faults = ( $faults unsettled )
  end
  let out_diff_mv = (v(voutp) - v(voutn)) * 1e3
  let missed = abs(out_diff_mv - 1e3 * $swing)
  if missed gt 1
    set faults = ( $faults swing )
  end
  if $swing gt 0
    let ncascode_vds_mv = (v(voutn) - v(xdut.xota.sn)) * 1e3
    let pcascode_vds_mv = (v(xdut.xota.fp) - v(voutp)) * 1e3
  else
    let ncascode_vds_mv = (v(voutp) - v(xdut.xota.sp)) * 1e3
    let pcascode_vds_mv = (v(xdut.xota.fn) - v(voutn)) * 1e3
  end
  print out_diff_mv ncascode_vds_mv pcascode_vds_mv
  ac lin 1 10 10
  let gain = (v(voutp) - v(voutn)) / (v(xdut.xn) - v(xdut.xp))
  let swing_gain_db = db(gain)
  print swing_gain_db
  if $swing gt 0
    set gain_high = $&swing_gain_db
  else
    set gain_low = $&swing_gain_db
  end
end
* no figure from an operating point that did not settle or did not reach the swing
if $#faults gt 0
  echo "ERROR: an operating point did not settle or did not reach its swing: $faults"
else
  let dc_gain_swing_db = min($gain_high, $gain_low)
  print dc_gain_swing_db
end
.endc
.end
