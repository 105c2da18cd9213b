# Op-amp tracking bias

The op-amp runs at one of two bias levels, chosen by `boost` (with its complement `boostb`, both at vdd level). At the quiescent bias (boost low) it has the sizes that the quiescent row was met with. At the tracking bias (boost high) extra mirror fingers are switched in, so the tail current steps to 3 times and the class-AB reference, the floating sources and the stacks that set the output current step to 3 times. The trim DAC's cells step by the same 3 times with two more unit fingers beside each finger. The extra fingers share one gate node per reference, which a PMOS pass switch joins to the reference diode on boost and a PMOS pull-up holds at vdd otherwise.

The output ripple follows the op-amp's closed-loop output impedance, L_eq = Zout / (2 pi f). With the Miller current returned into the source of the output-side cascode (mirror_low_n), L_eq becomes about C1 / (beta gm1 gm2), where C1 is the capacitance of the first-stage output and the NMOS output gate, and it no longer depends on the Miller capacitor. The design therefore halves both output devices, which lowers their gate capacitance faster than their gm at the tracking current, raises gm1 with the tail, and uses the Miller capacitor only to set the margin. The nulling resistor on that branch is removed. The PMOS gate keeps a direct 0.7 pF Miller branch with a 4 um rppd, because that gate is driven through the floating sources and would otherwise add a pole near the crossover while M7 sources the current.

## Bias and compensation tried

Every line below was run at the fast corner (ff, 3.6 V, 85 C) with `opamp_square` (40 MHz square switch node, vout 1.5 V, 20 ohm) and `opamp_zout`, on copies of the schematic netlist with the sizes of that line. L_eq is given at zero op-amp current. The margin is the smallest of those that `opamp_zout` prints at 0, +-10 and +-16 mA. The supply current is the bench supply of `opamp_zout` at zero op-amp current, which feeds the op-amp and the trim DAC.

| Class-AB, tail | Output devices | Compensation | Ripple (mV rms) | L_eq at 25 and 40 MHz (nH) | Smallest margin (deg) | Supply current (mA) |
|---|---|---|---|---|---|---|
| 1x, 1x (quiescent sizes) | full width | 1 pF on each gate, 1 um nulling resistors | 79.3 | 110, 104 | 43 | 2.11 |
| 2x, 2x | full width | as above | 53.7 | 51, 48 | 25 | 3.78 |
| 2x, 2x | full width | NMOS branch into mirror_low_n, nulling resistor kept | 48.1 | 45, 41 | 12 | 3.78 |
| 3.5x, 2x | half width | 3 pF into mirror_low_n without resistor, 0.7 pF and 4 um on the PMOS gate | 38.3 | 31, 30 | 65 | 5.28 |
| 4x, 2x | half width | as above | 36.8 | 29, 28 | 66 | 5.81 |
| 3.5x, 3x | half width | 4 pF into mirror_low_n, PMOS gate as above | 32.1 | 25, 24 | 65 | 5.67 |
| 3x, 3x (chosen) | half width | as above | 33.6 | 27, 26 | 64 | 5.12 |

In the whole circuit the chosen line gave 68.1% efficiency and 25.0 mV rms of tracking error in the envelope bench at typ (`make sim BENCH=envelope CORNER=typ`, op-amp and trim DAC extracted, fingers unmerged). The other lines were run in the block benches only.

The chosen line costs 3.21 mA more than the quiescent bias at the fast corner (11.6 mW at 3.6 V), 3.04 mA at typical (10.0 mW) and 2.83 mA at slow (8.5 mW). The 3.5x and 3x line met the ripple with more room but adds 13.5 mW at the fast corner, above the 12 mW that the efficiency budget leaves for the tracking bias.

## Chosen sizes at each corner

These figures come from the schematics (not the extracted layout), with `opamp_square` at vout 1.5 V unless stated, `opamp_zout`, `opamp_swing`, `opamp_cal`, `trim_dac_steps`, `noise` and `loop`, each run once per corner.

| Figure | fast | typ | slow |
|---|---|---|---|
| Ripple at tracking bias (mV rms) | 33.6 | 27.7 | 23.9 |
| Ripple at vout 0.7 V, tracking bias (mV rms) | 26.9 | not run | not run |
| Smallest share of the tail in either input device, vout 1.5 V and 0.7 V (%) | 41 and 40 | 41 | 40 |
| L_eq at 25 MHz, currents 0, +10, -10, +16, -16 mA (nH) | 27.3, 17.4, 12.4, 14.7, 9.7 | 23.9, 15.0, 10.0, 12.7, 7.8 | 22.4, 13.6, 8.5, 11.7, 6.6 |
| L_eq at 40 MHz, same currents (nH) | 25.8, 17.4, 11.2, 14.8, 8.7 | 22.7, 14.9, 9.2, 12.7, 7.1 | 21.3, 13.4, 8.0, 11.5, 6.2 |
| Loop crossover in `opamp_zout`, smallest over the currents (MHz) | 194 | 212 | 227 |
| Margin in `opamp_zout`, tracking bias, smallest (deg) | 63.6 | 64.3 | 60.0 |
| Margin in `opamp_zout`, quiescent bias, smallest (deg) | 72.3 | 75.4 | 77.7 |
| `loop`, switcher disabled and damped, unloaded and at 10 ohm, smallest (deg) | 75.2 | 76.6 | 76.4 |
| `loop`, 27 switcher cases at tracking bias, smallest (deg) | 69.6 | 69.9 | 70.0 |
| Calibration read gain, quiescent and tracking bias, worst PA load (mV per mV) | 42.5 and 66.9 | 50.6 and 79.5 | not run |
| Trim full scale, quiescent bias (mV) | -22.7 to +21.9 | -20.6 to +20.0 | -19.1 to +18.5 |
| Trim full scale, tracking bias (mV) | -31.6 to +30.6 | -29.4 to +28.4 | -27.7 to +26.8 |
| Noise at 1 MHz, quiescent and tracking bias (nV/rtHz) | 10.5 and 9.7 | 9.8 and 9.2 | not run |
| Worst swing error at +-25 mA, vout 0.7 and 2.2 V (mV) | not run | not run | 14.8 at tracking, 13.3 at quiescent |

The trim rows at typical and slow and the typical noise row were run with the 3.5x class-AB step, which the tail and DAC rows do not depend on. The loop bench at 10 ohm crosses over at 50 to 123 MHz, because the load lowers the loop gain. The crossover target applies to `opamp_zout`. The systematic input offset at trim code 32 in closed loop is 0.1 to 0.4 mV at the quiescent bias and 0.2 to 1.0 mV at the tracking bias over the three corners.

At the tracking bias one trim code weighs about 1.4 times more than at the quiescent bias, because the input pair is in moderate inversion and its gm grows more slowly than its current. The range covers +-20 mV at both levels at the fast and typical corners, while the slow corner's quiescent range (-19.1 to +18.5 mV) is as it was before this change. A search runs at each bias level at start-up, so each code is used only at the bias it was found at.

The `quiescent` bench at the typical corner gives 2.28 mA on these schematics, against 2.42 mA before. The envelope and offset benches, the extracted layout and the crossings of the passives against the transistors were not run with these sizes.
