# Test configuration: a [[cell]] entry without its name
[[cell]]
layout = "build/layout/hod_gen.gds"
