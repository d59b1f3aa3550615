include = "tests/cases/crossings/limits.toml"

[[corner]]
name = "cold"
process = "ss"
vdd = 1.71
temp = -40
res = "high"
cap = "high"

[[corner]]
name = "hot"
process = "ff"
vdd = 1.71
temp = 125
res = "low"
cap = "low"

[[bench]]
name = "osc"
deck = "benches/osc.sp"

[[spec]]
name = "amplitude"
figure = "osc.amp_v"
unit = "V"
stretch = true
about = "Amplitude"

[[spec]]
name = "running"
figure = "osc.ok"
min = 1
about = "Runs"
