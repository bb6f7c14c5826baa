# Test configuration: a line that is no key and value
[[spec]]
name = "headroom"
figure = "gen.headroom"
min 0.15
