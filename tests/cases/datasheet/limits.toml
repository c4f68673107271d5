# Test limits for the datasheet generator

kind = "models"
kit = "sky130"

[models]
no_liberty = "test rows"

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
name = "output"
about = "Output, both ends"
figure = "dc.vout"
unit = "V"
min = 1.176
max = 1.224
samples = 30
corners = ["tt", "slow"]
at = { iload = ["50u", "5m"] }

[[spec]]
name = "margin"
about = "Phase margin"
figure = "loop.pm"
unit = "deg"
min = 45
at = { iload = ["50u", "5m"] }

[[spec]]
name = "undershoot"
about = "Undershoot"
figure = "step.undershoot"
unit = "mV"
max = 150
at = { edge = ["100n", "50n"] }

[[spec]]
name = "quiescent"
about = "Quiescent current"
figure = "iq.iq"
unit = "uA"
max = 60
corners = ["tt"]

[[spec]]
name = "offset"
about = "Offset-mode error"
figure = "offset.error"
unit = "mV"
max = 1
samples = 30

[[spec]]
name = "agreement"
about = "Model against transistors"
figure = "model.undershoot_error"
unit = "%"
max = 20

[[spec]]
name = "rejection_high"
about = "Rejection at 1 MHz"
figure = "psrr.psrr_1m"
unit = "dB"
min = 20
stretch = true
