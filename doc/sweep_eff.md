# Efficiency sweep

The averaged model was fitted from block runs at each corner and run with a 1 MHz sine envelope of 0.5 V amplitude. The tables give its efficiency in percent, and the last table puts three transistor runs at the typical corner beside it. This record was written by `make sweep-eff` (scripts/sweep_eff.tcl) on commit 3702d3d.

## Model, typ corner

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 62.6 | 63.2 | 61.7 | 59.4 | 57.0 |
| 1.3 | 63.8 | 65.0 | 63.9 | 61.9 | 59.7 |
| 1.4 | 64.9 | 66.6 | 65.8 | 64.2 | 62.2 |
| 1.5 | 66.0 | 68.0 | 67.6 | 66.2 | 64.5 |
| 1.6 | 66.9 | 69.4 | 69.3 | 68.2 | 66.6 |
| 1.7 | 67.7 | 70.6 | 70.8 | 69.9 | 68.6 |

## Model, slow corner

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 63.4 | 65.0 | 64.1 | 62.4 | 60.4 |
| 1.3 | 64.5 | 66.6 | 66.2 | 64.8 | 62.9 |
| 1.4 | 65.5 | 68.0 | 68.0 | 66.9 | 65.3 |
| 1.5 | 66.4 | 69.4 | 69.7 | 68.9 | 67.5 |
| 1.6 | 67.2 | 70.6 | 71.2 | 70.7 | 69.5 |
| 1.7 | 68.1 | 71.7 | 72.6 | 72.3 | 71.4 |

## Model, fast corner

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 61.1 | 61.0 | 58.9 | 56.2 | 53.5 |
| 1.3 | 62.5 | 62.9 | 61.2 | 58.8 | 56.2 |
| 1.4 | 63.7 | 64.6 | 63.3 | 61.1 | 58.8 |
| 1.5 | 64.9 | 66.2 | 65.2 | 63.3 | 61.2 |
| 1.6 | 65.9 | 67.6 | 67.0 | 65.4 | 63.4 |
| 1.7 | 66.8 | 69.0 | 68.6 | 67.2 | 65.4 |

## Transistor checks, typical corner

The op-amp and trim DAC are simulated from their extracted layout where it is newer than their schematics, and every other block from its schematic.

| Load (ohm) | Mean (V) | Transistors (%) | Model (%) | Difference (points) | Switching, transistors and model (MHz) | Tracking, transistors and model (mV) |
|---|---|---|---|---|---|---|
| 10 | 1.2 | 63.2 | 62.6 | -0.7 | 24.5, 30.6 | 22.6, 23.9 |
| 20 | 1.5 | 68.0 | 67.6 | -0.4 | 28.5, 31.1 | 25.1, 24.9 |
| 30 | 1.7 | 68.9 | 68.6 | -0.3 | 29.0, 30.7 | 26.1, 25.0 |
