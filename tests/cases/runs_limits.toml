# Test limits: two rows and a corner
kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "step"
figure = "trim.step_max_pct"
max = 4
unit = "%"
at = {temp = [0, 70]}
about = "largest step, with a # inside the text"

[[spec]]
name = "live"
figure = "startup.i1_final_na"
min = 0.3    # at least this
unit = "nA"
