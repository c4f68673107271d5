kind = "models"

[[spec]]
name = "output_error"
figure = "dc.vout"
unit = "V"
min = 1.176
max = 1.224
samples = 30

[[spec]]
name = "phase_margin"
figure = "loop.pm"
unit = "deg"
min = 45

[[spec]]
name = "undershoot"
figure = "step.undershoot"
unit = "mV"
max = 150

[[spec]]
name = "pg_through_steps"
figure = "step.pg_high"
min = 1

[[spec]]
name = "regulation_typical"
figure = "step.settled_error"
unit = "mV"
max = 24
corners = ["tt"]
