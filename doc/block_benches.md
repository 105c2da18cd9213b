# Block benches at the typical corner

Each leaf cell has a short bench in `benches/blocks/` that answers one question of the design review and carries no row of the specification. Every figure below was printed at the typical corner (tt, 3.3 V, 27 C) by `make sim BENCH=NAME CORNER=typ` on the schematics, in the revision for which its section was written, and several sections predate later changes of their cells. The typ column of Block benches over corners and crossings holds the current figures of every bench (`make crossings` on commit 18e037c), with the slow and fast corners, the five crossings and the limit or design target that each figure is held to.

You can rerun any bench on its own, for example `make sim BENCH=opamp_zout CORNER=typ BUILD=build/mine`.

## Bias mirror

`bias_mirror` loads each output of the bias block with a PMOS diode like its consumer's and reads the currents at the operating point, then reads ib_dac with only 0.5 V left across its output.

| Figure | Value |
|---|---|
| Output currents, ib_amp, ib_ab, ib_cmp, ib_dac (uA) | 10.21 each |
| Output current, ib_sense (uA) | 10.18 |
| Bias block supply current (uA) | 61.1 |
| ib_dac with its output at 0.5 V (uA) | 9.87 |

## Feedback network

`feedback_network` drives env through 50 ohm and out from a stiff source, with the input pair's gate capacitance on inp and inn.

| Figure | Value |
|---|---|
| DC ratio onto inp and onto inn | 0.5000 and 0.5000 |
| Feedback factor at 100 kHz, 40 MHz and 100 MHz | 0.500, 0.864 and 0.874 |
| Gain from env to inp at 40 MHz | 0.864 |
| Isolation of the tap in calibration, 1 MHz (dB) | -183 |
| Residual between inp and inn in calibration (uV) | -0.18 |

The speed-up capacitors raise the feedback factor from 0.5 to about 0.87 at the switching frequency, and the path from env rises by the same amount, so the gain from env to vout stays at 1.

## Op-amp output impedance

`opamp_zout` closes the op-amp in the feedback network at vout 1.5 V and tracking bias, sets its output current with 200 ohm to a bench source, and injects a test current at vout. The loop gain is broken at inn in the same run. L_eq is the output impedance over 2 pi f.

| Op-amp current (mA) | Zout at 40 MHz (ohm) | L_eq at 25 MHz (nH) | L_eq at 40 MHz (nH) | Crossover (MHz) | Loop gain at 40 MHz (dB) |
|---|---|---|---|---|---|
| 0 | 5.64 | 23.6 | 22.4 | 212 | 12.6 |
| +9.9 | 3.68 | 14.8 | 14.7 | 222 | 13.0 |
| -10.0 | 2.29 | 9.9 | 9.1 | 326 | 13.4 |
| +15.9 | 3.15 | 12.6 | 12.5 | 226 | 13.1 |
| -16.0 | 1.78 | 7.7 | 7.1 | 344 | 13.6 |

The first circuit had about 50 nH at zero current, and the plan asks for about half of it at each current, with a crossover of at least 150 MHz. Both hold at typ. The margins that this bench prints (65 to 83 deg) use a light load and are not the specification's phase margin, which the loop bench measures on the extracted op-amp.

## Op-amp driving the inductor

`opamp_square` drives the 1 uH inductor from a 40 MHz square wave through 1.5 ohm, with the op-amp at tracking bias and the feedback network holding vout at 1.5 V into 20 ohm and 5 pF.

| Figure | Value |
|---|---|
| Output ripple (mV rms) | 27.4 |
| Op-amp current (mA peak to peak) | 18.6 |
| Slew at the NMOS and PMOS output gates (V/us) | 72.9 and 83.3 |
| Smallest share of the tail in either input device (%) | 40.7 |

The ripple target is at most 35 mV rms at every corner, and the first stage does not slew while each input device keeps at least 5% of the tail. The ripple is the op-amp's output impedance at the switching frequency times the ripple current, so this bench is the quickest check of a change to the output stage or the compensation.

The bench takes its output level from the parameter vout, and sets the switch node's duty cycle and the load current from it. To run it at another level, run the deck that `make sim` wrote again in its run folder with the level defined, for example:

```
make sim BENCH=opamp_square CORNER=slow
cd build/runs/opamp_square_slow && PDK=ihp-sg13g2 ngspice -D square_vout=0.7 -b deck.sp
```

At 0.7 V the inductor's slope is steepest while the PMOS is on, which is where the no-slewing target is set. The table gives a run of the working tree of 2026-12-21 on the 8-core machine, on the schematics, at 0.7 V at typ and slow. The fast corner was not run at 0.7 V then.

| Figure | typ, 0.7 V | slow, 0.7 V |
|---|---|---|
| Mean output (V) | 0.695 | 0.695 |
| Output ripple (mV rms) | 22.7 | 20.1 |
| Op-amp current (mA peak to peak) | 13.0 | 12.9 |
| Slew at the NMOS and PMOS output gates (V/us) | 70.3 and 63.9 | 65.6 and 61.5 |
| Smallest share of the tail in either input device (%) | 41.0 | 41.9 |

Both meet the ripple target and keep the first stage out of slewing. The same run at 1.5 V repeated the figures above at typ and those of the crossings record at slow.

## Op-amp output swing

`opamp_swing` compares the closed-loop output at 25 mA sourced and sunk with the unloaded output at the same level, at tracking bias.

| vout (V) | Error at +25 mA (mV) | Error at -25 mA (mV) |
|---|---|---|
| 0.7 | -3.0 | +16.3 |
| 2.2 | -2.4 | +11.0 |

## Calibration read

`opamp_cal` puts the op-amp in calibration (Miller branch open, 100 ohm on the output, inputs shorted), finds the residual offset at which the replica currents balance, and reads the replica 0.5 mV either side of it after one 250 ns cycle.

| Bias, PA load | Read gain (mV per mV) | Residual at balance (mV) |
|---|---|---|
| quiescent, open | 50.7 | -0.39 |
| quiescent, 20 ohm | 53.4 | -0.40 |
| tracking, open | 78.6 | -0.84 |
| tracking, 20 ohm | 79.3 | -0.84 |

The target is at least 30 mV per mV with any PA load. The read gain changes by less than 5% between an open load and 20 ohm, so the offset and envelope benches calibrate alike.

## Trim DAC and trim range

`trim_dac_steps` steps every code with the op-amp closed at a gain of 2 and refers each output step to the input. `trim_range` holds only the op-amp and the trim DAC with bench resistors and reads the input offset at codes 0, 31, 32 and 63.

| Figure | Quiescent bias | Tracking bias |
|---|---|---|
| Full scale at the input, code 0 and code 63 (mV) | -23.3 and +22.5 | -33.1 and +32.0 |
| Step per code (mV) | 0.726 | 1.033 |
| Smallest and largest step (mV) | 0.707 and 0.742 | 0.970 and 1.053 |
| Code 32 from the DAC's zero (LSB) | 1.04 | 1.01 |
| Trim range down and up, trim_range (mV) | 22.9 and 22.9 | 32.6 and 32.5 |

The specification asks for plus or minus 20 mV at the op-amp's input. Note that the step grows by about 1.4 times at tracking bias although the cells step with the tail, because the input pair runs in moderate inversion and its gm grows less than its current. A search runs at each bias level at start-up, so no code is carried from one level to the other. The narrowest range of all the crossings is at ff, 3.6 V, -20 C at quiescent bias.

## Comparator and current sense

`comparator_thresholds` sweeps the input difference at 0.9 V common mode through 2 kohm on each input, with and without hysteresis, and `sense_step` steps the replica currents into the sense block and comparator.

| Figure | Value |
|---|---|
| Thresholds with hysteresis (mV) | +60.5 and -56.3 |
| Delay at 20 mV overdrive, rising and falling (ns) | 2.92 and 2.43 |
| Thresholds with hyst_en low (mV) | +7.5 and -2.3 |
| Delay at 1 mV beyond each threshold with hyst_en low, rising and falling (ns) | 6.50 and 4.84 |
| Comparator supply current (uA) | 339 to 344 |
| Sense gain, sourcing and sinking (ohm of op-amp current) | 19.98 and 19.70 |
| Sense offset at equal replica currents (mV) | -3.7 |
| Delay from the 3 mA crossing to the comparator output, on and off (ns) | 3.48 and 2.89 |

With hyst_en low a small residual hysteresis stays on, so the output never rests halfway while az balances the op-amp. Referred to the op-amp input through the read gain it is about 0.1 mV. The comparator's delay is over its 1.5 ns budget and is the largest part of the switching loop's delay.

## Dead-time buffer and power stage

`power_switching` switches the inductor into a 1.5 V bench source at 40 MHz with the inductor current near zero. `power_loaded` does the same with about 120 mA in the inductor, which is the case where the NMOS turn-on must beat the falling switch node. `deadtime_idle` holds the buffer and power stage in each static state. Energies are per 25 ns cycle.

| Figure | power_switching | power_loaded |
|---|---|---|
| Inductor current (mA) | -0.3 | 118.5 |
| Dead time before the PMOS and before the NMOS turns on (ns) | 0.78 and 0.20 | 0.80 and 0.19 |
| Gate edges, 10 to 90% (ns), gp and gn | 0.33 and 0.34 | 0.36 and 0.28 |
| Delay from in to the break and to the make edge (ns) | 1.35 and 2.26 | 1.36 and 2.24 |
| Body-diode conduction, falling and rising edge of sw (ns) | 0 and 0 | 0.32 and 0.99 |
| Shoot-through (pJ) | 0 | 0 |
| Loss per cycle (pJ) | 193 | 1075 |
| Switching part of the loss (pJ) | 192 | 468 |

| Figure, deadtime_idle | Value |
|---|---|
| Input capacitance (fF) | 15.7 |
| Supply current with in high, in low and en low (uA) | 0.34, 0.35 and 0.34 |
| Gates with en low (V) | gp 3.3, gn 0.0 |

Because the NMOS turn-on follows the PMOS gate, the dead time before the NMOS is only about 0.2 ns, and the body diode conducts for 0.32 ns on a falling edge against the target of 0.5 ns. On a rising edge the inductor current holds sw below vss for about 1 ns, through the dead time before the PMOS turns on. This is expected with a positive current and has no target. Every gate edge meets the 0.5 ns target.

## Idle damper

`damper_on` measures the damper's on resistance with 10 mV across it at vout 0.7, 1.5 and 2.2 V and vdd 3.0 and 3.6 V, then its leakage and capacitance while off.

| Figure | Value |
|---|---|
| On resistance over vout and vdd (ohm) | 371 to 467 |
| Off leakage out of vout, worst of sw at -1.5 and -0.4 V (uA) | 7.0 |
| Off leakage, sw within the rails (nA) | 2.2 |
| Off leakage, sw at vdd + 0.5 V (uA) | 51 |
| Junction clamp current with sw at -1.5 V while off (mA) | 1.05 |
| Capacitance on sw while off, sw at mid supply and at vss (fF) | 43.1 and 39.8 |

The target is roughly 300 to 700 ohm around the 450 ohm characteristic impedance of 1 uH with 5 pF. sw only goes below vss or above vdd while a power device's body diode conducts, for about 1 ns a cycle, so the larger leakage in those states costs little.

## Level shifters

`level_up_delay` drives one 1.2 V to 3.3 V shifter through 1 kohm with 1 ns edges and loads it with a few transmission gates. `level_down_delay` drives the down shifter from an hv inverter into the logic's input.

| Figure | Value |
|---|---|
| level_up delay, out rising, out falling, outb (ns) | 0.51, 1.26 and 1.84 |
| level_up input capacitance (fF) | 29.2 |
| level_up idle current from vdd and from vdig (nA) | 72.6 and 3.7 |
| level_down delay, rising and falling (ns) | 0.07 and 0.37 |
| level_down idle current from vdig (nA) | 9.7 |

Both are far inside the 20 ns target.
