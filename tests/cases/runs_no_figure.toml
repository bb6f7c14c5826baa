# Test configuration: a row without its figure
[[spec]]
name = "headroom"
min = 0.15
