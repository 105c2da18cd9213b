# Offset run stopped in a calibration decision

The offset bench at the fast corner with mismatch seed 2 stopped with "timestep too small" at 7.90 us, during the last bit of the search. A rerun of that sample on the first circuit, saving every node, showed the comparator's output stage halfway through a slow decision when the step collapsed (out2 near 1.9 V, out falling from 3.6 V).

The two hysteresis steering transistors (M11 from da, M12 from db) shared one source node with one switch to the hysteresis sink. With hyst_en low that node floats, but in every output edge both gates are above threshold for a moment, so M11 and M12 tied da to db through it. That cut the first stage's differential gain exactly at the decision point and stretched the edge into a slow, nearly balanced transit that the simulator could not follow.

Each steering transistor now has its own switch to the sink (M13 and M32), so da and db are never joined while the hysteresis is off. With hysteresis on, the circuit is the same as before. The same sample then ran to the end with offset_mv = 0.089 and trim code 34 (offset bench, fast, seed 2, first circuit with only this change). comparator_thresholds at typ moved from 56.8 to 56.9 mV of hysteresis, from 2.72 to 2.80 ns of rising delay, and from 3.49 to 4.58 ns of rising delay at 1 mV without hysteresis.
