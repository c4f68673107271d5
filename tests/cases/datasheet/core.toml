kind = "analog"
kit = "sky130"

[library]
cells = ["core"]

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 1.62
temp = -20
res = "high"
cap = "high"

[[spec]]
name = "core_bias"
about = "Core bias ready"
figure = "core_startup.bias_ready"
unit = "us"
max = 20
