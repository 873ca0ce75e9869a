* Charge that the running CMFB leaves on Cc beyond nbot - VCMO, in P2 and in P1 and the gaps, for the
* benches that set the CMFB control node. From the block bench cm_hold (40 conversions of the whole
* stage, OTA schematic), picked by supply and temperature; measure again when the OTA or its CMFB changes.
.param hold_amplify_tt=-1.0m hold_amplify_ss_hot=-9.6m hold_amplify_ss_cold=-8.9m hold_amplify_ff_cold=-5.2m
.param hold_sampling_tt=-18.0m hold_sampling_ss_hot=-17.8m hold_sampling_ss_cold=-16.2m hold_sampling_ff_cold=-40.2m
.func hold_amplify() {temper > 75 ? hold_amplify_ss_hot : temper < -10 ? (vdd > 1.9 ? hold_amplify_ff_cold : hold_amplify_ss_cold) : hold_amplify_tt}
.func hold_sampling() {temper > 75 ? hold_sampling_ss_hot : temper < -10 ? (vdd > 1.9 ? hold_sampling_ff_cold : hold_sampling_ss_cold) : hold_sampling_tt}
