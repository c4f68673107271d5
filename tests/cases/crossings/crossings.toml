include = "limits.toml"

[[spec]]
name = "output_nominal"
figure = "dc.vout"
unit = "V"
stretch = true
