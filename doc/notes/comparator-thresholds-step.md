# Comparator bench stepping inside the residual hysteresis

comparator_thresholds at slow_bcs stopped with "measure t_small_rise out of interval" and printed no 1 mV delays. That run held the comparator with its residual hysteresis (thresholds of +7.7 and -3.4 mV with hyst_en low) but the bench from before it, which stepped the input 1 mV either side of the trip point. Both steps stayed inside the band, so the output never moved.

The bench now steps 1 mV beyond each threshold found on the triangle. The rerun at slow_bcs gave 6.29 and 5.04 ns, and every corner and crossing resolves.
