# A drawn block's row
kind = "analog"

[[corner]]
name = "typ"
process = "tt"
vdd = 3.3
temp = 27

[[spec]]
name = "trim_low"
figure = "trim_range.trim_low_mv"
min = 20
unit = "mV"
cell = "trim_dac"
about = "Trim"
