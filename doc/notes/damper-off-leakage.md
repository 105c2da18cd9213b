# Damper leakage with sw below vss

The first damper held its NMOS gate at vss while off. In damper_on at typ, with sw at -1.5 V and vout at 2.2 V, 1.31 mA flowed out of vout. The series resistor sits on the sw side, and the node between it and the gate followed sw down to -1.0 V, which gave the NMOS 1.0 V of gate drive.

The inverter that holds the NMOS gate low now returns to its own node (low) instead of vss. Two small NMOS tie that node to vss while the switch side is high and to the switch side while it is below vss, so the gate follows it down. The same run then gave 7.0 uA, with 0.53 uA at slow and 38 uA at fast. Within the rails the leakage is a few nA.

With sw at vdd + 0.5 V the PMOS still leaks 51 uA at typ and 119 uA at fast, because its gate sits at vdd. sw only gets there while the power PMOS body diode conducts, for about 1 ns, so this was kept.
