# Project rows over the known limits
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "gate_stress"
figure = "envelope.gate_excess_v"
max = 0.4
unit = "V"
about = "Gate"
