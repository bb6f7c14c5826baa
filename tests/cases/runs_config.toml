# Test configuration: includes the limits and adds a row
include = "tests/cases/runs_limits.toml"

[library]
cells = ["hod_gen"]

[[bench]]
name = "gen"
deck = "benches/gen.sp"

[[spec]]
name = "headroom"
figure = "gen.headroom"
min = 0.15
max = 1.5e0
unit = "V"

[[spec]]
name = "sigma"
figure = "gen.ratio"
samples = 30
statistic = "sigma/mean"
about = "no bound of its own in this file"
