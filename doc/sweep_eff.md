# Efficiency sweep

The averaged model was fitted from block runs at each corner and run with a 1 MHz sine envelope of 0.5 V amplitude. The tables give its efficiency in percent, and the last table puts three transistor runs at the typical corner beside it. This record was written by `make sweep-eff` (scripts/sweep_eff.tcl) on commit 5921df4 with uncommitted changes.

## Model, typ corner

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 62.4 | 63.1 | 61.7 | 59.5 | 57.0 |
| 1.3 | 63.7 | 64.9 | 63.8 | 61.9 | 59.7 |
| 1.4 | 64.8 | 66.5 | 65.8 | 64.1 | 62.1 |
| 1.5 | 65.8 | 67.9 | 67.5 | 66.2 | 64.4 |
| 1.6 | 66.8 | 69.2 | 69.2 | 68.1 | 66.5 |
| 1.7 | 67.6 | 70.5 | 70.7 | 69.9 | 68.5 |

## Model, slow corner

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 63.3 | 64.8 | 64.1 | 62.4 | 60.4 |
| 1.3 | 64.4 | 66.4 | 66.1 | 64.7 | 62.9 |
| 1.4 | 65.4 | 67.9 | 67.9 | 66.8 | 65.3 |
| 1.5 | 66.3 | 69.2 | 69.5 | 68.7 | 67.4 |
| 1.6 | 67.1 | 70.4 | 71.1 | 70.5 | 69.5 |
| 1.7 | 68.0 | 71.5 | 72.5 | 72.2 | 71.3 |

## Model, fast corner

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 61.0 | 60.9 | 58.9 | 56.3 | 53.5 |
| 1.3 | 62.4 | 62.8 | 61.2 | 58.8 | 56.3 |
| 1.4 | 63.6 | 64.6 | 63.2 | 61.1 | 58.8 |
| 1.5 | 64.8 | 66.1 | 65.1 | 63.3 | 61.2 |
| 1.6 | 65.8 | 67.6 | 66.9 | 65.3 | 63.4 |
| 1.7 | 66.7 | 68.9 | 68.5 | 67.2 | 65.4 |

## Transistor checks, typical corner

The op-amp and trim DAC are simulated from their extracted layout where it is newer than their schematics, and every other block from its schematic.

| Load (ohm) | Mean (V) | Transistors (%) | Model (%) | Difference (points) | Switching, transistors and model (MHz) | Tracking, transistors and model (mV) |
|---|---|---|---|---|---|---|
| 10 | 1.2 | 63.2 | 62.4 | -0.8 | 24.5, 32.3 | 22.6, 23.9 |
| 20 | 1.5 | 68.0 | 67.5 | -0.5 | 28.5, 32.8 | 25.1, 24.9 |
| 30 | 1.7 | 68.9 | 68.5 | -0.4 | 29.0, 32.3 | 26.1, 25.0 |
