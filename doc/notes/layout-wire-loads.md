# Estimated wire loads block LVS of the op-amp

The op-amp schematic still holds its three estimated wire loads (C2 on trim_n, C3 on gate_p, C4 on out), written as ideal capacitors. LVS refuses a schematic with ideal elements, since no layout can hold them, so `signoff run signoff/opamp_core.toml --only lvs` fails on the netlist from `make netlist` as it stands. The drawn cells were checked against the same netlists with those three lines removed, where both cells match. The loads must leave the schematic once the drawn op-amp is simulated, because the extracted netlist carries the real wiring capacitance.
