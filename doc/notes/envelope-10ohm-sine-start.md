# Envelope run into 10 ohm stopped at the sine's start

With the class-AB sink at 0.6 of its reference and C1 at 5 pF (commit eb51701), the envelope bench into 10 ohm at the slow corner stopped at 8.453 us with "timestep too small" (`signoff sim signoff/cavity_tracker.toml envelope --corner slow --samples 0`). The nominal and 2 MHz runs at slow and all three runs at typ and fast ran to their end. The same deck rerun by hand stopped at the same instant.

A rerun with every node saved shows the sine's rise 100 ns after it started. Into 10 ohm the load current rises with env, so the PMOS stayed on for about 80 ns and the comparator's input fell through its lower threshold at about 2.7 mV/ns. The comparator's output stage (out2) was drifting through mid-rail, the same slow decision that stopped earlier runs in calibration (see the notes on the comparator's bare nets and on its residual hysteresis).

The same deck with reltol 1e-4 from the end of the search to the stop, in place of 1e-3, ran to its end in 3.9 minutes and gave 65.85% efficiency, 18.3 mV of tracking error and 0.485 V of gate excess. The bench was not changed, because the tighter setting would apply to every envelope run and its cost there was not measured. With the stop's lead and snubber in the dead-time buffer and damper (the merge commit 0a77e67), the same command ran the slow run into 10 ohm to its end (65.74%, 18.3 mV, 0.290 V of gate excess), as it did all nine runs at typ, slow and fast. The stop depends on the solver's path, which any change of the circuit moves, so the slow 10 ohm run is the first to watch when a run stops.
