include = "signoff/demo.limits.toml"

[[cell]]
name = "ota"
layout = "build/gds/ota.gds"

[[spec]]
name = "late_decision"
figure = "dacctl.late_errors"
max = 0
