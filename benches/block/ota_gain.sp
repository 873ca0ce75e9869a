OTA DC gain at the output common mode and at both ends of the swing, in the amplify setting
.include ota_common.inc

* supplies and IBIAS
VDDO vddo 0 {vdd}
VDDB vddb 0 {vdd}
IB vddb ibias 20u
.param vtarget=0

xdut vddo 0 xn xp outp outn outp outn vcmo c1 c1b c2 c2b nbias pbias pfold nbot pcas ncas vrp vrn
+ pgp pgn pgp pgn ngp ngn ngp ngn ota

* amplify phase held
VC1 c1 0 0
VC1B c1b 0 {vdd}
VC2 c2 0 {vdd}
VC2B c2b 0 0

* bottom plates at 0.4 V, differential test signal on Cs1
VB1P b1p 0 0.4 ac 0.5
VB1N b1n 0 0.4 ac -0.5
VB2P b2p 0 0.4
VB2N b2n 0 0.4

* bench-only DC paths: X near VCMI, trimmed so that the differential output
* sits at vtarget, and the CMFB control node where the switched capacitors
* leave it (Cc charged to VCMO - nbot)
EXP xpdc 0 vol='v(vcmi) + 0.05*(v(outp)-v(outn)-vtarget)'
EXN xndc 0 vol='v(vcmi) - 0.05*(v(outp)-v(outn)-vtarget)'
RXP xp xpdc 1e12
RXN xn xndc 1e12
ESRV srv 0 vol='v(nbot) + 0.5*(v(outp)+v(outn)) - v(vcmo)'
RSRV srv xdut.ctl 1e6

.control
op
let ota_ua = -i(vddo)*1e6
let bias_ua = -i(vddb)*1e6
let out_cm = 0.5*(v(outp)+v(outn))
let fold_cm = 0.5*(v(xdut.fp)+v(xdut.fn))
let src_cm = 0.5*(v(xdut.sp)+v(xdut.sn))
let pgate_cm = 0.5*(v(pgp)+v(pgn))
let ngate_cm = 0.5*(v(ngp)+v(ngn))
let ctl = v(xdut.ctl)
let vrp = v(vrp)
let vrn = v(vrn)
let vcmo = v(vcmo)
let vcmi = v(vcmi)
let pbc = v(pbc)
print out_cm fold_cm vrp src_cm vrn pgate_cm ngate_cm ctl vcmo vcmi pbc ota_ua bias_ua
let nbias = v(nbias)
let pbias = v(pbias)
let pfold = v(pfold)
let nbot = v(nbot)
let pcas = v(pcas)
let ncas = v(ncas)
print nbias pbias pfold nbot pcas ncas

* degeneration resistances from their own drop and current
let rfold = (v(vddo) - v(xdut.xcore.rp)) / abs(@m.xdut.xcore.xmfp.msky130_fd_pr__pfet_01v8[id])
let rfixed = v(xdut.xcore.dbp) / @m.xdut.xcore.xmbp.msky130_fd_pr__nfet_01v8[id]
let rcmfb = v(xdut.xcore.dkp) / @m.xdut.xcore.xmkp.msky130_fd_pr__nfet_01v8[id]
set rfold = $&rfold
set rfixed = $&rfixed
set rcmfb = $&rcmfb

ac dec 20 10 10G
let aol = (v(outp)-v(outn))/(v(xn)-v(xp))
let adb = db(aol)
meas ac dc_gain_db find adb at=10
meas ac open_loop_ugf_hz when adb=0

* Output resistance at 10 Hz, one side at a time: the cascode's gm*ro, times the impedance under it,
* times one plus the booster's differential gain read from this run. The model parameters need the
* schematic, so run this part with --schematic.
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

* the same at the settled outputs of a full-scale step (0.41 and 0.89 V)
alterparam vtarget=0.475
reset
op
let vdiff_pos = v(outp)-v(outn)
print vdiff_pos
ac lin 1 10 10
let aol = (v(outp)-v(outn))/(v(xn)-v(xp))
let gain_pos_swing_db = db(aol)
print gain_pos_swing_db
alterparam vtarget=-0.475
reset
op
let vdiff_neg = v(outp)-v(outn)
print vdiff_neg
ac lin 1 10 10
let aol = (v(outp)-v(outn))/(v(xn)-v(xp))
let gain_neg_swing_db = db(aol)
print gain_neg_swing_db
.endc
.end
