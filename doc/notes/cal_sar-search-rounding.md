# Trimmed offset one code above the residual

At the typical corner, mismatch sample 8 of the offset bench trims from +0.15 mV at code 32 to +0.95 mV at code 31. The search's first decision, at code 32, read the output as high although the residual was +0.15 mV, so it cleared bit 5, every later bit was kept, and the search ended at 31, one code (0.80 mV in this sample) above the residual it started from.

The read went wrong because the comparator entered the first decision high. In the settle cycle before the first az, the op-amp's output rises to about 2.6 V and drives vsp - vsn to +0.5 V. The az cycle brings vsp - vsn back to +3.5 mV, which lies inside the comparator's residual hysteresis with hyst_en low, so the comparator stays high. After az is released, vsp - vsn had only reached -2.3 mV when the sign was sampled, against a falling trip of about -3.3 mV that it crossed 70 ns later. At about 40 mV per mV of read gain, the first decision needed about +0.16 mV of residual to read low. Every later read likewise starts in the state that the comparator holds after az and must cross the other trip, which in sample 13 made -0.30 mV read positive.

Such a read error costs a whole code because the search keeps the largest code whose residual reads positive. With a perfect read it leaves between 0 and one code of residual (0.72 mV at quiescent bias, about 1.0 mV at tracking bias), half a code on average, and any read error adds to that. Over 30 samples at typ the trimmed offset has a mean of +0.33 mV, and no wrong decision shows a read error above 0.30 mV, within the 0.4 mV budget of the read.

Fix: a half-code cell in the trim DAC (half of the unit cell's 1 um by 4 um and 2 um by 4 um mirrors, drawn at 8 um length), steered by cal into trim_n during the search and into trim_p after it, makes the search round to the nearest code. On a copy of the netlist with the cell, the 30 samples trimmed to a mean of -0.06 mV and a largest magnitude of 0.68 mV instead of 0.95 mV, and sample 8 to -0.02 mV. The cell is not in the circuit yet, because the trim DAC needs cal as a new port and the layout must be drawn again.
