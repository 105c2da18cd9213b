# Efficiency targets out of reach of the bias, width and band

The design sweep of `make sweep-design` ran the averaged model over the op-amp's tail and class-AB currents, the power switch width and the hysteresis band at typ, slow and fast, with the rising edge's body diode removed as the closed-loop handover will do. No point within 40 mV of tracking error and 55 degrees of margin in opamp_zout reached the revision's targets of 71% at typ and 69% at every corner. The nearest point (tail 0.8, class-AB 0.8, width 1.25, band 1.25) gave 69.97, 72.26 and 67.29% at typ, slow and fast, so it is 1.03 points short at typ and 1.71 points short at fast. The handover alone buys about 1.1 points at every corner.

The fast corner sets the limit. The op-amp's quiescent and ripple current is the largest loss, and its class-AB current is the cheapest to cut (the output inductance grows only as the 0.32 power of the cut). At fast, though, the tracking error reaches 41.2 mV at a class-AB level of 0.4 with today's tail, and 47 mV with the tail at 0.8. A higher tail would lower the inductance again, but it costs margin, and a tail of 1.25 leaves 40.0 to 44.7 degrees in opamp_zout at slow. A switch width of 1.25 gains 0.29 points at typ and 0.08 at fast, because the switching energy at zero current grows as the 1.15 power of the width while the on-resistance falls as its 1.06 power. The band moves the efficiency by about 0.1 point.

The model reads 0.4 to 0.7 points below the transistors on the test envelope, so the nearest point may come closer on transistors. On transistors the handover bought less than the model's 1.1 points, because the overlap that replaced the diode costs nearly as much (the loss table in doc/losses.md). A class-AB current of 0.6 at today's tail was run on transistors at typ and taken back, because it hides the bias-diode fault (see the design note on that fault). Closing the rest needs a lower output inductance at a lower op-amp current, which means a change inside the op-amp (less gate capacitance at the first stage's output for the same gm), and not a bias level.
