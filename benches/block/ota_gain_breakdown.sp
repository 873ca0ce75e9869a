OTA output resistance at 10 Hz, side by side, from the schematic's device parameters
.include ota_gain.inc

* The model parameters read below exist in the schematic only: run with --schematic.
.control
op
* degeneration resistances from their own drop and current
let rfold = (v(vddo) - v(xdut.xcore.rp)) / abs(@m.xdut.xcore.xmfp.msky130_fd_pr__pfet_01v8[id])
let rfixed = v(xdut.xcore.dbp) / @m.xdut.xcore.xmbp.msky130_fd_pr__nfet_01v8[id]
let rcmfb = v(xdut.xcore.dkp) / @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[id]
set rfold = $&rfold
set rfixed = $&rfixed
set rcmfb = $&rcmfb

ac dec 20 10 10G
* Output resistance at 10 Hz, one side at a time: the cascode's gm*ro, times the impedance under it,
* times one plus the booster's differential gain read from this run.
let booster_n_gain = mag((v(pgp) - v(pgn)) / (v(xdut.fp) - v(xdut.fn)))
let booster_p_gain = mag((v(ngp) - v(ngn)) / (v(xdut.sp) - v(xdut.sn)))
let gm_in = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[gm]
let gds_in = @m.xdut.xcore.xm2.msky130_fd_pr__nfet_01v8[gds]
let gm_fold = @m.xdut.xcore.xmfp.msky130_fd_pr__pfet_01v8[gm] + @m.xdut.xcore.xmfp.msky130_fd_pr__pfet_01v8[gmbs]
let gds_fold = @m.xdut.xcore.xmfp.msky130_fd_pr__pfet_01v8[gds]
let g_fold = gds_fold / (1 + (gm_fold + gds_fold) * $rfold)
let gm_pcas = @m.xdut.xcore.xmcp.msky130_fd_pr__pfet_01v8[gm]
let gds_pcas = @m.xdut.xcore.xmcp.msky130_fd_pr__pfet_01v8[gds]
let r_up = (1 + booster_n_gain[0]) * gm_pcas / gds_pcas / (gds_in + g_fold)
let gm_fixed = @m.xdut.xcore.xmbp.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xmbp.msky130_fd_pr__nfet_01v8[gmbs]
let gds_fixed = @m.xdut.xcore.xmbp.msky130_fd_pr__nfet_01v8[gds]
let gm_cmfb = @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[gmbs]
let gds_cmfb = @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[gds]
let g_bottom = gds_fixed / (1 + (gm_fixed + gds_fixed) * $rfixed) + gds_cmfb / (1 + (gm_cmfb + gds_cmfb) * $rcmfb)
let gm_ncas = @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[gmbs]
let gds_ncas = @m.xdut.xcore.xmnp.msky130_fd_pr__nfet_01v8[gds]
let r_down = (1 + booster_p_gain[0]) * gm_ncas / gds_ncas / g_bottom
let booster_n_db = db(booster_n_gain[0])
let booster_p_db = db(booster_p_gain[0])
let pcas_gm_ro = gm_pcas / gds_pcas
let ncas_gm_ro = gm_ncas / gds_ncas
let fold_node_kohm = 1e-3 / (gds_in + g_fold)
let input_share = gds_in / (gds_in + g_fold)
let bottom_node_kohm = 1e-3 / g_bottom
let r_up_mohm = r_up * 1e-6
let r_down_mohm = r_down * 1e-6
let estimate_db = db(gm_in * r_up * r_down / (r_up + r_down))
print booster_n_db pcas_gm_ro fold_node_kohm input_share r_up_mohm
print booster_p_db ncas_gm_ro bottom_node_kohm r_down_mohm estimate_db
if r_up lt r_down
  if input_share gt 0.5
    echo "limit: the PMOS side; under its cascode the input pair's gds passes the folding source's"
  else
    echo "limit: the PMOS side; under its cascode the degenerated folding source's gds passes the input pair's"
  end
else
  echo "limit: the NMOS side, the degenerated bottom sources under the NMOS cascode"
end

.endc
.end
