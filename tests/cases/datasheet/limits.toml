# Rows with known answers for the datasheet table
kind = "models"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 3.0
temp = -20
res = "wcs"

[[corner]]
name = "fast"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"

[[spec]]
name = "efficiency"
figure = "envelope.efficiency_pct"
min = 55
unit = "%"
about = "Efficiency"

[[spec]]
name = "tracking"
figure = "envelope.tracking_mv"
max = 50
unit = "mV"
about = "Tracking"

[[spec]]
name = "offset"
figure = "offset.offset_mv"
max = 1.5
unit = "mV"
corners = ["typ", "slow"]
samples = 3
about = "Offset"

[[spec]]
name = "phase_margin"
figure = "loop.phase_margin_deg"
min = 50
unit = "deg"
samples = 2
about = "Margin"

[[spec]]
name = "offset_untrimmed"
figure = "offset.offset_untrimmed_mv"
corners = ["typ"]
stretch = true
unit = "mV"
about = "Untrimmed"

[[spec]]
name = "logic_failures"
figure = "logic.failures"
max = 0
unit = "cases"
corners = ["typ"]
reason = "no analog corner"
about = "Failures"

[[spec]]
name = "model_agreement"
figure = "model.model_error_pp"
max = 3
unit = "pp"
about = "Agreement"
