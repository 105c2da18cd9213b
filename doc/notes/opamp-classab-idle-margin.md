# Idle margin at the lower class-AB current

With the bias cell's class-AB sink at 0.6 of its reference (XM3 at 4.8 um) and the Miller capacitor C1 at 4 pF, the loop bench's switcher-disabled unloaded cases gave 49.6 degrees at slow_bcs and 54.7 degrees at fast_hot_low, under the 55 degrees that every loop case must keep. The lower current lowers the output stage's gm at the quiescent bias, and the bcs passives shrink the Miller capacitor, so at slow_bcs these cases crossed over at 118 MHz.

C1 is now 5 pF (58 um square, 52 um before), which moves that crossover to 109 MHz. The table gives the smallest margin of the 33 cases at each corner and crossing, from `make sim BENCH=loop CORNER=X` with the op-amp and trim DAC extracted, one run at a time. The first line is a copy of commit 74a99f7, the last the circuit of commit eb51701, and the middle one the working tree between them with only XM3 changed. The bold figures are switcher-disabled unloaded cases. The others are switcher cases at tracking bias, with the switches off, vout 1 V and 20 mA of op-amp current.

| XM3, C1 | typ | slow | fast | slow_hot | fast_hot_low | fast_cold | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|---|
| 8 um, 4 pF | 66.9 | 67.7 | 66.1 | 70.0 | **63.7** | 64.9 | **58.8** | 69.5 |
| 4.8 um, 4 pF | **59.7** | **58.9** | **58.7** | **60.7** | **54.7** | **57.2** | **49.6** | 64.7 |
| 4.8 um, 5 pF | 64.3 | 64.9 | 63.5 | 66.5 | 63.0 | 62.3 | **59.3** | 66.9 |

With 5 pF the idle unloaded cases keep 0.5 to 2.1 degrees more than at 8 um and 4 pF at every corner, and the switcher cases 2.6 to 3.5 degrees less. The capacitor adds 713 um2 to the op-amp's drawn area (47416 um2 against 46703 um2), and the drawn cells stay clean in DRC and LVS (`signoff run signoff/opamp_core.toml --only drc,lvs`).

Other changes were tried at slow_bcs on copies of the extracted netlist, with only the element's size edited:

| Change | Smallest margin (deg) |
|---|---|
| C1 at 4.5 pF (55 um) | 54.5 |
| C1 at 5 pF (58 um) | 59.4 |
| C1 at 6 pF (64 um), switcher-disabled cases only | 68.8 |
| PMOS gate capacitor C6 at 26 um instead of 22 um, switcher-disabled cases only | 54.0 |
| C6 at 18 um, switcher-disabled cases only | 43.9 |
| Nulling resistor R3 at 2 or 6 um instead of 4 um, switcher-disabled cases only | 49.2, 49.1 |
