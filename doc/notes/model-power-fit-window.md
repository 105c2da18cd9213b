# Model fit read the handover loop before it settled

With the closed-loop handover, the model bench of the clean-clone run of commit 9db104d gave 61.46, 65.90 and 57.55% from the model against 67.83, 70.37 and 64.69% on transistors, 4.5 to 7.1 points apart against the specification's 3. The power stage's block run (power_fit) measured its switching energy over periods 12 to 16 after enable, while the handover loop, preset to the overlap side while disabled, was still converging, so it read 857 pJ a cycle at 153 mA.
The run was then lengthened to 40 periods, measuring the last four. At typ it then read 392 pJ at 130 mA, and `make model CORNER=typ` gave 67.70% against the 67.83% of the transistor run.

## Inductor current at the start

With vctl preset from a replica of the starved stage (see the design note "Handover loop preset far from its settled value"), the loop is settled from the first edge at typ, slow and fast, so the run's length is set by the inductor current. The bench used to step the output down 1 V for the first 150 ns. In the per-window runs of 4a30742 this drove the current at the 0.25 V point to 90 to 92 mA over periods 5 to 8 at the three corners, against 30 to 32 mA at the end. The current then decayed with about eight periods, and at period 40 it still fell by 0.4 to 0.5% a period.

The step now ends at the time ramp, which the fit sets beside voffset: 60.4 ns at 0.25 V and 134 ns at 0.6 V. Each nanosecond of the step adds about 0.9 mA. The final current differs between the corners by up to 7% at 0.25 V and 4% at 0.6 V, so one length per point cannot land on it everywhere, and each length is centred on the three corners. The table compares the first whole period after the step with the last four periods, in runs of the deck of b236df3 at 40 periods with per-period measures added.

| Corner | voffset (V) | First whole period | il in that period (mA) | il, periods 37 to 40 (mA) | Difference |
|---|---|---|---|---|---|
| typ | 0.25 | 3 | 30.06 | 30.65 | -1.9% |
| slow | 0.25 | 3 | 30.57 | 29.96 | +2.0% |
| fast | 0.25 | 3 | 28.85 | 28.49 | +1.3% |
| typ | 0.6 | 5 | 126.84 | 129.16 | -1.8% |
| slow | 0.6 | 5 | 125.90 | 123.59 | +1.9% |
| fast | 0.6 | 5 | 126.39 | 128.65 | -1.8% |

## Period count

The fit measures the last four periods of the run. e_sw1 is the slope of the switching energy between the two points, about 58 pJ over 98 mA at typ, so 1% of it is 0.15 to 0.2% of either point's switching energy. It is the last parameter to settle. The table gives its change in `make model` runs of b236df3 with the period count set to each candidate, against the run of the same deck at 40 periods. Every other parameter moved by less than 0.2%, efficiency_model_pct by at most 0.002 points, and tracking_model_mv and switching_model_mhz not at all.

| Periods | e_sw1, typ | e_sw1, slow | e_sw1, fast |
|---|---|---|---|
| 12 | -0.61% | +1.12% | -0.49% |
| 14 | -0.60% | +0.93% | -0.26% |
| 16 | -0.58% | +0.82% | -0.09% |
| 20 | -0.36% | +0.58% | -0.27% |

Fourteen periods is the smallest even count within 1% at all three corners, and the deck runs 20 for margin. The count must be even. The handover loop runs a two-edge cycle, and the power stage's rising delay is read on the first rising edge of the measured window. In the per-period runs, t_on over an odd count was 1.1% longer than over an even one at typ and 1.5% longer at fast, and the same at slow.

## Model fit before and after

The rows are `make model` runs, each in its own BUILD folder and three at a time: 718fa34 with the 150 ns step and 40 periods, and b236df3 with the count set to 40 and at its own 20. The times are wall-clock times of each run on a machine shared with other simulations, where the load changed the time of runs of equal length by up to half. The 12-period power runs, at light load, took 27 to 30 s.

| Corner | Deck | Periods | e_sw0 (pJ) | e_sw1 (nJ/A) | t_on (ns) | t_off (ns) | Efficiency (%) | Tracking (mV) | Switching (MHz) | power_low (s) | power_high (s) | make model (s) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ | 150 ns step | 40 | 313.18 | 0.5974 | 6.436 | 4.733 | 67.697 | 24.86 | 31.66 | 98 | 102 | 221 |
| typ | ramp per point | 40 | 313.87 | 0.5914 | 6.435 | 4.734 | 67.694 | 24.86 | 31.66 | 95 | 128 | 247 |
| typ | ramp per point | 20 | 313.97 | 0.5893 | 6.435 | 4.733 | 67.694 | 24.86 | 31.66 | 48 | 47 | 113 |
| slow | 150 ns step | 40 | 205.88 | 0.6468 | 6.516 | 4.895 | 70.473 | 21.05 | 29.43 | 99 | 96 | 214 |
| slow | ramp per point | 40 | 206.47 | 0.6410 | 6.516 | 4.895 | 70.470 | 21.05 | 29.43 | 107 | 144 | 277 |
| slow | ramp per point | 20 | 206.32 | 0.6447 | 6.516 | 4.895 | 70.469 | 21.05 | 29.43 | 48 | 56 | 120 |
| fast | 150 ns step | 40 | 456.98 | 0.5781 | 6.700 | 4.764 | 64.375 | 30.79 | 31.37 | 93 | 103 | 215 |
| fast | ramp per point | 40 | 457.68 | 0.5719 | 6.699 | 4.765 | 64.372 | 30.79 | 31.37 | 105 | 133 | 260 |
| fast | ramp per point | 20 | 457.70 | 0.5703 | 6.699 | 4.764 | 64.373 | 30.79 | 31.37 | 60 | 50 | 127 |

At 40 periods the ramp lowered e_sw1 by 0.9 to 1.1% against the 150 ns step, because the step's run still read il at 0.25 V 3 to 4% above its final value. e_sw0 moved by 0.2 to 0.3%, t_on and t_off by less than 0.02%, and efficiency_model_pct by 0.003 points.
