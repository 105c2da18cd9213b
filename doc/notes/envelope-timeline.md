# Envelope bench timeline

An envelope run took 8.2 minutes with eight running together in the sign-off run of 4fc1563. A run at typ written with time stamps at 8.0, 8.5, 8.75 and 9.74 us (4fc1563, with a few other simulations running) took 39 s to reach done at 8.0 us, 98 s for the 0.5 us of switching before the sine, 40 s from the sine's start to the window, 152 s for the window's 1 us, and 12 s for the stop. So 40% of the run was spent switching before the window, and most of it waited for the handover loop, which took 0.65 to 0.76 us to settle from its preset at vdd (see the design note on the handover loop's preset).

With the loop preset near where it settles, what sets the wait is the output's recovery from calibration. In calibration the op-amp does not drive vout, so at done vout starts about 1 V below env and must come up with the inductor current. Written out at typ with whole switching cycles averaged, the output error over 100 ns windows was -10.5 mV from 8.10 us, -4.3 mV from 8.15 us, -1.35 mV from 8.20 us, -1.09 mV from 8.25 us and -0.94 mV from 8.40 us. The bench now takes the output error and the input offset over 8.25 to 8.35 us, starts the sine at 8.35 us and measures one envelope period from 8.6 us, so the switching before the window is 0.6 us instead of 0.75 us.

The same writeout showed that a fixed 100 ns window reads part of a ripple cycle. With its start moved in 25 ns steps the output error read between -0.5 and -1.5 mV and the input offset between 0.04 and 0.90 mV, against -0.94 to -0.96 mV and 0.474 to 0.475 mV over whole cycles. Both figures are now averaged from the first to the last rising edge of sw inside their window, and a run with no whole switching cycle there fails. The input offset of the earlier runs, 0.22 mV at typ, was such a part-cycle reading: the same run of 4fc1563 reads 0.49 mV over whole cycles.

The window now lasts one envelope period at every frequency, from 8.6 us, and en_sw falls at its end. At 1 MHz that is the second peak, as before, so the run still ends with a stop at 2.0 V. The 2 MHz run measured two periods before and now measures one, and its stop stays at 1.5 V on a falling slope, where it was. The run ends 0.3 us after en_sw falls, which covers the stop's backstop of about 250 ns. The stop after 9.6 us costs little, so its length was not cut further. The transient deck solves with KLU, which took about 6% off a paired run at typ with the figures unchanged to four digits.

The bench at typ, before (4fc1563) and after (the replica preset with this timeline), each run by hand in a folder of its own with other simulations running:

| Run | Figure | Before | After |
|---|---|---|---|
| 20 ohm, 1 MHz | efficiency_pct | 67.835 | 67.893 |
| | tracking_mv | 24.79 | 24.52 |
| | gate_excess_v | 0.163 | 0.163 |
| | dc_error_mv (whole cycles) | -0.99 | -1.09 |
| | offset_tracking_mv (whole cycles) | 0.488 | 0.476 |
| | switching_mhz | 28 | 27 |
| 10 ohm, 1 MHz | efficiency_pct | 66.351 | 66.346 |
| | tracking_mv | 22.01 | 21.59 |
| | gate_excess_v | 0.453 | 0.453 |
| | switching_mhz | 23 | 23 |
| 20 ohm, 2 MHz | efficiency_pct | 67.960 | 67.933 |
| | tracking_mv | 24.85 | 24.95 |
| | gate_excess_v | 0.303 | 0.311 |

No efficiency moved by more than 0.06 points and no tracking error by more than 0.42 mV. switching_mhz counts rising edges in the window, so it moves by one edge with the window's start. The before figures of the whole-cycle output error and input offset are from the same run of 4fc1563 with the new measurement. Run side by side, the 10 ohm run took 257 s of CPU against 304 s before, and a 2 MHz run of the new length 223 s against 395 s.
