include = "limits.toml"

[[corner]]
name = "fast"
process = "ff"
vdd = 1.62
temp = 100
res = "high"
cap = "high"

[[cell]]
name = "core"
layout = "build/core.mag"

[[cell]]
name = "pass"
schematic = "build/pass.spice"

[[bench]]
name = "dc"
deck = "dc.sp"

[[spec]]
name = "pg_high"
about = "Power good through steps"
figure = "step.pg_high"
min = 1
