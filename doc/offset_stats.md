# Offset over mismatch samples

This record is generated. The offset bench was run at the typ corner for 30 fixed-seed mismatch samples (seeds 1 to 30) with `make sim BENCH=offset CORNER=typ SEED=N`, which `make offset-stats` runs two at a time, and scripts/offset_stats.tcl wrote the tables below from the run logs. The figures come from a run of the working tree of 2026-12-21 on the 8-core machine, with the op-amp and trim DAC from their extracted layout (make opamp-pex had run first), two runs at a time beside other work. The untrimmed offset is the op-amp's input offset at code 32 in reset, and the trimmed offset is the same after the search, both at the quiescent bias. A positive value means that inp sits above inn. The findings at the end are not generated, and are kept when the tables are generated again.

| Figure | Mean | Sigma | Smallest | Largest | Worst seed |
|---|---|---|---|---|---|
| Trimmed offset, magnitude (mV) | 0.354 | 0.245 | 0.007 | 0.947 | 8 |
| Untrimmed offset, magnitude (mV) | 1.948 | 1.545 | 0.083 | 5.780 | 1 |
| Trimmed offset, signed (mV) | 0.334 | 0.273 | -0.296 | 0.947 | 8 |
| Untrimmed offset, signed (mV) | -0.890 | 2.343 | -5.780 | 3.122 | 1 |

## Samples

| Seed | Untrimmed (mV) | Trimmed (mV) | Trim code |
|---|---|---|---|
| 1 | -5.780 | +0.057 | 24 |
| 2 | +0.952 | +0.237 | 33 |
| 3 | -1.888 | +0.296 | 29 |
| 4 | -5.007 | -0.007 | 25 |
| 5 | -1.161 | +0.275 | 30 |
| 6 | +1.589 | +0.164 | 34 |
| 7 | +1.898 | +0.460 | 34 |
| 8 | +0.151 | +0.947 | 31 |
| 9 | -4.117 | +0.019 | 26 |
| 10 | -1.234 | +0.134 | 30 |
| 11 | -0.166 | +0.541 | 31 |
| 12 | +2.441 | +0.318 | 35 |
| 13 | +2.560 | -0.296 | 36 |
| 14 | +0.788 | +0.049 | 33 |
| 15 | -2.383 | +0.422 | 28 |
| 16 | -5.117 | +0.821 | 24 |
| 17 | +1.048 | +0.318 | 33 |
| 18 | -4.321 | +0.712 | 25 |
| 19 | +0.083 | +0.789 | 31 |
| 20 | -1.333 | +0.026 | 30 |
| 21 | -1.329 | +0.192 | 30 |
| 22 | -2.533 | +0.381 | 28 |
| 23 | -1.506 | +0.636 | 29 |
| 24 | -1.124 | +0.366 | 30 |
| 25 | -0.366 | +0.295 | 31 |
| 26 | +1.229 | +0.499 | 33 |
| 27 | +3.122 | +0.269 | 36 |
| 28 | -1.236 | +0.229 | 30 |
| 29 | -0.288 | +0.442 | 31 |
| 30 | -1.676 | +0.435 | 29 |

## Findings

These findings are written by hand from the same runs, from one more run of sample 8 and sample 13 with the comparator, sense and logic nodes saved, and from a copy of the circuit with one cell added. They are not generated.

The search keeps the largest code whose residual reads positive, so even with a perfect read it leaves between 0 and one code of residual (about 0.72 mV at quiescent bias) and half a code on average. The mean trimmed offset of +0.33 mV is that half code. The read error (the residual at which the read changes sign) can be bounded in each sample from its untrimmed offset, its own step per code and its final code. Five of the 30 samples made one wrong decision, at residuals of +0.15 mV (sample 8, bit 5), +0.08 mV (sample 19, bit 5), +0.08 mV (sample 16, bit 0), -0.30 mV (sample 13, bit 2) and -0.01 mV (sample 4, bit 0). No wrong decision shows a read error above 0.30 mV.

Sample 8 trims from +0.15 mV at code 32 to +0.95 mV at code 31. Its search, read from the saved nodes, went as follows. The residual at each trial code is its offset at code 32 less 0.80 mV per code, the sample's own step between codes 31 and 32. The op-amp's inputs stayed within 1 uV of each other at every decision, because calibration shorts them.

| Bit | Trial code | Residual (mV) | vsp - vsn at the sample (mV) | Sign read | Decision |
|---|---|---|---|---|---|
| 5 | 32 | +0.15 | -2.3 | high | cleared, wrong |
| 4 | 16 | +12.9 | -1077 | low | kept |
| 3 | 24 | +6.5 | -439 | low | kept |
| 2 | 28 | +3.3 | -163 | low | kept |
| 1 | 30 | +1.7 | -72 | low | kept |
| 0 | 31 | +0.95 | -39 | low | kept |

The comparator entered the first decision high, because in the settle cycle before the first az the output rose to about 2.6 V, and the az level of vsp - vsn (+3.5 mV) lies inside the comparator's residual hysteresis. When the sign was sampled, vsp - vsn had only reached -2.3 mV against a falling trip of about -3.3 mV, which it crossed 70 ns later. With about 40 mV per mV of read gain at such small residuals, this read needed about +0.16 mV to read low. In sample 13 the comparator entered bit 2 low, and vsp - vsn rose to +9.3 mV at the sample without reaching its rising trip, so a residual of -0.30 mV read positive. Each read thus needs to cross the trip of the state that the comparator holds after az, and the read error is the distance to that trip divided by the read gain.

A cell of half a code, steered into trim_n during the search and into trim_p after it, makes the search round to the nearest code. On a copy of the netlist with the cell added (same seeds, same run conditions), the trimmed offset over the 30 samples had a mean of -0.06 mV and a sigma of 0.28 mV, its magnitude a mean of 0.22 mV and a largest value of 0.68 mV (sample 2), against 0.95 mV without the cell. Sample 8 trimmed to -0.02 mV at code 32. The cell is not in the circuit yet.
