kind = "models"

[[corner]]
name = "tt"

[[corner]]
name = "ss_cold"

[[spec]]
name = "settling_error"
figure = "settle.error_mv"
max = 0.5
unit = "mV"
about = "output at 45 ns | minus its value at 500 ns"

[[spec]]
name = "ota_dc_gain"
figure = "gain.dc_gain_db"
min = 80
unit = "dB"

[[spec]]
name = "comparator_threshold"
figure = "comp.threshold_mv"
min = -12
max = 12
unit = "mV"
statistic = "3sigma"

[[spec]]
name = "model_agreement"
figure = "model.residue_error_mv"
max = 1.0
unit = "mV"

[[spec]]
name = "ota_dc_gain_stretch"
figure = "gain.dc_gain_db"
min = 90
unit = "dB"
stretch = true
