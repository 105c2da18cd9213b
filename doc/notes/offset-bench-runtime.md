# Offset bench run time

The offset bench's 24 sign-off runs took about 2.5 minutes each with eight running together, against 79 to 101 s before the closed-loop handover was built. The 2 ns step limit that the bench had taken against fast sample 4's stop at 7.42 us was thought to be the cost, but it was not. With no limit ngspice takes the print step (1 ns) as its largest step, so the limit had loosened the step rather than tightened it. Fast sample 1 of this revision gave 10755 points in 102 s with the limit and 14688 points in 124 s without it (three runs side by side, same offset to seven digits).

The cost was the switcher. Through the search the comparator reads the op-amp's output sign, and the dead-time buffer's input follows every decision, so its 100 devices pass through their thresholds as slowly as the comparator's output does, although en holds the power gates off. Fast sample 1 with the dead-time buffer, power stage and damper left out ran in a third of the time, with offset_mv changed by 0.01 uV.

The offset bench now includes `benches/offset_switcher.spice` in place of the switcher. It keeps the dead-time buffer's input inverter, at its schematic sizes, as the comparator's load, and the bench has no inductor, since nothing drives sw. The top level carries the dead-time buffer, power stage and damper as a subcircuit of their own (`cavity_tracker_switcher`) so that the bench can replace them. The ramp and the reset run at the sign-off's reltol of 1e-3, the search from 1.45 us on at 1e-4, and the largest step is 10 ns.

The bench at typ, nominal and mismatch samples 1 to 8, before and after, six runs at a time:

| Run | offset_mv before | after | trim_code before, after | s before | s after |
|---|---|---|---|---|---|
| nominal | 0.47051 | 0.47050 | 30, 30 | 78 | 32 |
| sample 1 | 0.05715 | 0.05713 | 24, 24 | 77 | 31 |
| sample 2 | 0.23690 | 0.23689 | 33, 33 | 82 | 30 |
| sample 3 | 0.29632 | 0.29631 | 29, 29 | 80 | 34 |
| sample 4 | 0.00656 | 0.00658 | 25, 25 | 78 | 31 |
| sample 5 | 0.27468 | 0.27467 | 30, 30 | 76 | 33 |
| sample 6 | 0.16363 | 0.16362 | 34, 34 | 87 | 29 |
| sample 7 | 0.46039 | 0.46037 | 34, 34 | 90 | 28 |
| sample 8 | 0.94697 | 0.94696 | 31, 31 | 80 | 27 |

No offset moved by more than 0.02 uV and no untrimmed offset by more than 0.15 uV. The same deck ran every sample at slow and fast to the end, fast sample 4 included (0.5337 mV, as with the whole circuit).

A looser charge tolerance (chgtol 1e-12) took another third off, but typ sample 4 then stopped at 7.08 us with "timestep too small". The comparator was regenerating slowly from a residual of 7 uV, and with the charge tolerance at 1 pC nothing but the 10 ns step limit held the step, so one step met the fast end of the regeneration. The default chgtol stays.

The stop of fast sample 4 at 7.42 us did not recur in this revision, with the whole circuit and no step limit or with this bench, so its cause could not be read from a run.
