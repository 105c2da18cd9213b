# Stop released with current flowing below the 2.0 V stop

The stop bench (benches/stop.sp) stops the switcher 3 ns into an NMOS phase and 0.5 ns into a PMOS phase at vout 0.8, 1.2, 1.6 and 2.1 V into 10 and 30 ohm, and at 2.2 V into 10 ohm and 1.5 V into 20 ohm with vout left to the load. With the release of the first stop design it read a worst gate excess of 0.78 V at typ. Three faults showed.

- The release came at +6.9 mA at 0.8 V, +4.3 mA at 1.2 V and -1.3 mA at 2.1 V into 10 ohm. Against the falling current the comparator's effective trip was about 12 mA ahead of zero, and the path from its decision to the NMOS's turn-off took about 6 ns of the slope vout / L, so the lead fitted one level only. sw fell to -0.58 V at 0.8 V.
- From a PMOS phase at 30 ohm the NMOS let go 4.5 ns after it came on, at 14.7 and 24.5 mA (0.70 and 0.78 V). The 10 ns qualifier on gn had been met by the NMOS phases before the stop, and the comparator, biased only from the stop, read zero current before it had settled.
- With vout left to the load the current never crosses zero. The comparator's early trip let the NMOS go at 10.7 to 11.7 mA, and sw fell to -0.68 V.

## Fix

The qualifier is a NAND of gn and hold (MNT1H, MPT1H), so gn counts only from the hold's start.

The lead follows the slope. MNRL, one finger of the power NMOS (1/240 of its width), is fed from vout through RV (about 17 kohm), and R1B, equal to R1, sums its drain with sw at sws. The comparator trips when sw is the negative of the replica's drop, at a current of about vout x 14 mA/V above zero, which is the current that falls in 14 ns of the slope vout / L. The replica follows the power NMOS's on-resistance over the corners, so the lead in current does not depend on it. The lead vanishes as vout collapses, so the same comparator waits for zero current at a sleep entry.

MZ2 is 1.5 percent wider than MZ1 instead of 10 percent. That balances the comparator's second stage and leaves the static trip about 2 mA late, so that with vout collapsing the comparator does not trip and the backstop ends the hold. The backstop capacitor CW went from 20 by 20 um to 30 by 30 um, for about 580 ns instead of 250 ns at typ (510 ns at fast, 600 ns at slow), which outlasts the decay from 220 mA at 10 ohm to under 0.3 mA.

The damper closes only from the release (the buffer's new output active), as the plan asks. It used to close with the stop, and its current of vout / 450 ohm through the NMOS shifted the zero that the comparator reads by up to 5 mA.

## Attempts

| MZ2 (um) | RV length (um) | Releases held at typ (mA) | With vout left to the load | Worst excess at typ (V) |
|---|---|---|---|---|
| 40 | 77 | -10 to -16 | backstop | 0.67 |
| 41.6 | 45 | +0.9 to +5.0 | trips at 6.4 mA | 0.61 |
| 41.6 | 38 | +0.8 to +7.8 | trips at 6.5 mA | 0.61 |
| 41.0 | 40 | +0.7 to +2.1 | trips at 2.2 mA | 0.49 |
| 40.8 | 40 | -0.9 to +0.6 | trips at 0.8 mA | 0.35 |
| 40.4 | 32 | -2.1 to +1.8 | backstop | 0.35 |
| 40.6 | 33 | -0.8 to +2.7 | backstop | 0.35 |

These were runs of the stop bench on a netlist copy of the dead-time buffer with each pair of sizes. A late release is harmless at 0.8 V and costs about 0.1 V of sw overshoot per mA at 2.1 V, and an early one the reverse, so the chosen pair releases late at low vout and early at high vout. At 40.6 and 33 um the slow corner released at -2.5 to -0.3 mA and the fast corner at -0.5 to +4.4 mA, with worst excesses of 0.29 and 0.37 V.

The worst case is now the NMOS's own drop at the start of the 2.2 V stop into 10 ohm (230 mA, sw at -0.35 V at typ and -0.37 V at fast), not the release.
