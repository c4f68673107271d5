include = "limits.toml"

[[spec]]
name = "output_nominal"
about = "Output without mismatch"
figure = "dc.vout"
unit = "V"
stretch = true
