# Project rows over a limits file that is not there
include = "tests/cases/datasheet/absent.toml"

[[spec]]
name = "gate_stress"
figure = "envelope.gate_excess_v"
max = 0.4
unit = "V"
about = "Gate"
