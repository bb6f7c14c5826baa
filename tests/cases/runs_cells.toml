# Test configuration: two drawn blocks, one block with no layout key, given
# out of alphabetical order
[library]
cells = ["hod_ring8", "hod_gen", "hod_mirror"]

[[cell]]
name = "hod_ring8"
layout = "build/layout/hod_ring8.gds"

[[cell]]
name = "hod_mirror"
parasitics = "none"

[[cell]]
name = "hod_gen"
layout = "build/layout/hod_gen.gds"

[models]
no_liberty = "a test"
