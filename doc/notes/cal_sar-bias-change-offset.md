# Offset over 1.5 mV at quiescent bias after en_sw falls

With one search at start-up, the logic kept the code found at tracking bias when en_sw fell after done and the bias dropped to quiescent. The offset bench, with en_sw high from before reset, lowered after done and raised again, read the op-amp's input offset at each level. At ss, 3.0 V, 85 C (`make sim BENCH=offset CORNER=slow_hot`, working tree of commit 72ea600 with the logic of e19fd01) the code left 0.12 to 0.98 mV at tracking bias but 1.59 mV at quiescent bias on nominal devices and 0.52 to 2.29 mV over mismatch samples 1 to 8, three of them above 1.5 mV.

## Cause

A code is exact at one bias only, for two reasons. The trim DAC's cells step with the tail, but the input pair runs in moderate inversion and its gm grows less than its current, so one code moves the input by 0.73 mV at quiescent bias and 1.03 mV at tracking bias (trim_dac_steps at typ, doc/block_benches.md). The untrimmed offset also moves with the bias. Even on nominal devices, where it has no random part, the searches of the mended logic land two codes apart at this crossing (27 at quiescent and 29 at tracking bias).

## Attempts

1. The plan's fix, a DAC reference that steps with gm1, makes a code's weight equal at both levels but leaves the untrimmed offset's own move with the bias. It was not built.
2. A new search when en_sw falls would trim at quiescent bias, but it opens the loop for 27 clock cycles at every end of tracking, while vout must keep following env.
3. A search at each bias level at start-up, with one code kept for each level, removes both parts at every corner and sample. It was built.

## Fix

cal_sar searches first at the bias level that en_sw does not select and then at the one it selects, and keeps both codes. After done, a change of en_sw moves the bias and loads the code found at that bias on the same clock edge, with the loop closed and no new search. Calibration takes 53 clock cycles after rst_n instead of 26, against the specification's 64.

On the same bench at ss, 3.0 V, 85 C the searches land on codes 27 (quiescent) and 29 (tracking) on nominal devices, and 22 to 30 and 25 to 31 over samples 1 to 8. The offset reads 0.05 to 0.42 mV at quiescent bias after en_sw falls, and 0.12 to 0.98 mV at tracking bias before the fall and after the rise, over the nominal run and the eight samples.
