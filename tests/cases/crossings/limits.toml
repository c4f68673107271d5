kind = "models"

[[spec]]
name = "output_error"
about = "Output with mismatch"
figure = "dc.vout"
unit = "V"
min = 1.176
max = 1.224
samples = 30

[[spec]]
name = "phase_margin"
about = "Phase margin"
figure = "loop.pm"
unit = "deg"
min = 45

[[spec]]
name = "undershoot"
about = "Undershoot"
figure = "step.undershoot"
unit = "mV"
max = 150

[[spec]]
name = "pg_through_steps"
about = "Power good through steps"
figure = "step.pg_high"
min = 1

[[spec]]
name = "regulation_typical"
about = "Settled error at tt"
figure = "step.settled_error"
unit = "mV"
max = 24
corners = ["tt"]
