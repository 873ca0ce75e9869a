include = "signoff/demo.limits.toml"

[[cell]]
name = "ota"
layout = "build/gds/ota.gds"

[[spec]]
name = "late_decision"
figure = "dacctl.late_errors"
max = 0

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "the RTL runs once"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
