kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "fmin"
figure = "osc.fmin_ghz"
max = 1.56
unit = "GHz"
about = "Lowest frequency"

[[spec]]
name = "fmax"
figure = "osc.fmax_ghz"
min = 1.64
unit = "GHz"
about = "Highest frequency"

[[spec]]
name = "fmax_mismatch"
figure = "osc.fmax_ghz"
min = 1.64
samples = 4
about = "Highest frequency, mismatch"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 2.5
about = "Jitter"
