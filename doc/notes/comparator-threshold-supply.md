# Comparator band shifted at 3.6 V

The first fast_cold run of comparator_thresholds, before the residual hysteresis was added, gave thresholds of +56.6 and -44.2 mV, below the 45 to 75 mV that the crossings record holds each threshold to. With the current cell the same crossing gives +58.7 and -46.2 mV, which passes with 1.2 mV to spare.

The band is shifted more than it is narrowed. Its half-width is 52.4 mV, against 58.4 mV at typ, and its centre sits at +6.3 mV. The trip point with hyst_en low is 1.6 to 2.3 mV at 3.0 and 3.3 V and 7.3 to 8.9 mV at 3.6 V (fast, fast_cold, fast_wcs), while ff at 3.0 V (fast_hot_low) gives 2.1 mV, so the shift follows the supply and not the process. About 6 mV at the comparator is 0.3 mA of op-amp current, small against the band of +-3 mA, and about 0.15 mV at the op-amp input through the calibration read gain. The cause inside the comparator was not traced. The first two stages are symmetric, but the third is single-ended (M23 drains to vss, M24 into out2 and M25), so its pair works at unequal drain voltages that move with vdd. That stage is the first place to look, and a matched load on the M23 side the first change to try.
