# Test configuration: a row that the included file already has
include = "tests/cases/runs_limits.toml"

[[spec]]
name = "step"
figure = "trim.step_min_pct"
min = 0
