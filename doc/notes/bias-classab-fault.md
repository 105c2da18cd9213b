# Lower class-AB current kept, op-amp fault planted anew

The bias cell's class-AB sink (XM3) is drawn at 4.8 um, 0.6 of its mirror's reference. The averaged model's design sweep gained about 1.1 points of efficiency at every corner at this class-AB level. The op-amp's cascode Miller capacitor (C1) is 5 pF so that every case of the loop bench keeps at least 55 degrees at this point (see the note on the idle margin at the lower class-AB current).

The figures below are from `signoff sim signoff/cavity_tracker.toml` on commit eb51701, one bench at one corner at a time (envelope with `--samples 0`, and the offset bench's nominal run alone). The earlier figures are from the clean-clone sign-off run of 6f3d1ba, except the nominal offset, which is from the same command on a copy of 74a99f7, whose circuit is that of 6f3d1ba.

| Figure | Corner | 6f3d1ba | eb51701 |
|---|---|---|---|
| efficiency_pct, 20 ohm | typ, slow, fast | 67.89, 70.41, 64.66 | 68.66, 71.16, 65.46 |
| tracking_mv, 20 ohm | typ, slow, fast | 24.52, 20.85, 29.69 | 27.71, 23.75, 33.35 |
| gate_excess_v, 20 ohm | typ, slow, fast | 0.16, 0.15, 0.18 | 0.163, 0.149, 0.180 |
| efficiency_pct, 10 ohm | typ, slow, fast | 66.3, 65.7, 65.4 | 66.82, stopped, 65.92 |
| tracking_mv, 2 MHz | typ, slow, fast | 24.9, 21.2, 30.3 | 28.25, 23.79, 33.65 |
| iq_ma | typ | 2.38 | 1.93 |
| noise_nv, worse bias level | typ | 9.8 | 9.69 |
| offset_mv, nominal | typ | 0.47 | 0.066 |
| offset_untrimmed_mv, nominal | typ | 0.96 | 1.50 |

The efficiency rises by 0.75 to 0.80 points at the three corners, and the tracking error grows by 2.9 to 3.7 mV, within the 40 mV target. The slow run into 10 ohm stopped at the start of the sine (see the note on that run).

## Fault

The earlier planted fault drew the lower diode of the op-amp's class-AB bias stack (M15) at half width. On a copy of commit eb51701 with that patch applied, the quiescent bench at typ read 2.65 mA, under the specification's 3 mA, so the fault no longer fails a row. It is retired, since the design is not held back to keep a fault caught.

The quiescent current is now 1.93 mA at typ, so a slip in the class-AB bias would have to raise it by more than half to fail the quiescent row. The new fault, narrow_miller_switch, draws the switch of the cascode Miller branch (M22) at 2 um instead of 20 um, a dropped zero. About ten times the switch's on resistance then sits in series with the Miller capacitor, which the note on the indirect compensation's nulling resistor showed to cost margin. The loop bench catches it at every sign-off corner, in the switcher-disabled unloaded cases.

| Smallest phase margin (deg) | typ | slow | fast |
|---|---|---|---|
| eb51701 | 64.3 | 64.9 | 63.5 |
| eb51701 with the fault | 12.3 | 10.2 | 14.3 |

Both rows come from `signoff sim signoff/cavity_tracker.toml loop --corner typ,slow,fast`, the second in a copy with the patch applied and `make all opamp-pex` run. The fault also raises the op-amp's closed-loop impedance peak, from which the model's fit reads the loop crossover (Averaged model, section "The fault that moves the model").
