# Stop released with current flowing below the 2.0 V stop

The stop bench (benches/stop.sp) stops the switcher 3 ns into an NMOS phase and 0.5 ns into a PMOS phase at vout 0.8, 1.2, 1.6 and 2.1 V into 10 and 30 ohm, and at 2.2 V into 10 ohm and 1.5 V into 20 ohm with vout left to the load. With the release of the first stop design it read a worst gate excess of 0.78 V at typ. Three faults showed.

- The release came at +6.9 mA at 0.8 V, +4.3 mA at 1.2 V and -1.3 mA at 2.1 V into 10 ohm. Against the falling current the comparator's effective trip was about 12 mA ahead of zero, and the path from its decision to the NMOS's turn-off took about 6 ns of the slope vout / L, so the lead fitted one level only. sw fell to -0.58 V at 0.8 V.
- From a PMOS phase at 30 ohm the NMOS let go 4.5 ns after it came on, at 14.7 and 24.5 mA (0.70 and 0.78 V). The 10 ns qualifier on gn had been met by the NMOS phases before the stop, and the comparator, biased only from the stop, read zero current before it had settled.
- With vout left to the load the current never crosses zero. The comparator's early trip let the NMOS go at 10.7 to 11.7 mA, and sw fell to -0.68 V.

## Fix

The qualifier is a NAND of gn and hold (MNT1H, MPT1H), so gn counts only from the hold's start.

The lead follows the slope. MNRL, one finger of the power NMOS (1/240 of its width), is fed from vout through RV (about 17 kohm), and R1B, equal to R1, sums its drain with sw at sws. The comparator trips when sw is the negative of the replica's drop, at a current of about vout x 14 mA/V above zero, which is the current that falls in 14 ns of the slope vout / L. The replica follows the power NMOS's on-resistance over the corners, so the lead in current does not depend on it. The lead vanishes as vout collapses, so the same comparator waits for zero current at a sleep entry.

MZ2 is 1.5 percent wider than MZ1 instead of 10 percent. That balances the comparator's second stage and leaves the static trip about 2 mA late, so that with vout collapsing the comparator does not trip and the backstop ends the hold.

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

These were runs of the stop bench at typ, before the snubber, on a netlist copy of the dead-time buffer with each pair of sizes. A late release is harmless at 0.8 V and costs about 0.1 V of sw overshoot per mA at 2.1 V, and an early one the reverse, so the chosen pair releases late at low vout and early at high vout. At 40.6 and 33 um the slow corner released at -2.5 to -0.3 mA and the fast corner at -0.5 to +4.4 mA, with worst excesses of 0.29 and 0.37 V, and these sizes were kept.

## Corners and the snubber

The same sizes at the crossings released at +2 to +10 mA at fast_cold and at -4 to -6 mA at slow_hot. The delay from the comparator's trip to the NMOS's turn-off is set mostly by the comparator's response to a slow ramp, and it ran from about 7 ns at fast_cold to about 15 ns at slow_hot, while the lead is a fixed 14 ns of the slope. At fast_cold sw fell to -0.54 V (2.1 V into 30 ohm), and the 2.2 V stop with vout left to the load ended at the 364 ns backstop with 2.1 mA still flowing (-0.47 V).

No lead fits that spread with the damper alone, which takes only about 5 mA at 2.1 V before sw leaves the rails. The damper cell now has a snubber of 120 to 190 ohm (RS, MNS, MPS) beside its 450 ohm path. The dead-time buffer closes it from the comparator's decision (rel), about five gates before gn falls, until the backstop timer runs out, so it damps every release that the comparator makes and is open again before the switcher is idle for long. The idle loop keeps the 450 ohm damper alone: a damper of about 150 ohm while idle took 2.4 degrees from the idle unloaded loop cases at slow_bcs (58.8 to 56.4 degrees, loop bench on a netlist copy). A release by the backstop leaves the snubber open, because the current is then down to a fraction of a milliampere.

The backstop capacitor CW went from 20 by 20 um to 36 by 36 um. Its PMOS current source makes the time vary with the corner: 518 ns at fast_cold, 604 ns at slow, 726 ns at fast, 824 ns at typ and 1.37 us at slow_hot, against 250 ns at typ before. At fast_cold it outlasts the decay from 220 mA at 10 ohm to 0.3 mA.

With the snubber the stop bench (`make sim BENCH=stop`, runs of the working tree at each corner and crossing) gave these worst gate excesses, in volts.

| typ | slow | fast | slow_hot | fast_hot_low | fast_cold | slow_bcs | fast_wcs |
|---|---|---|---|---|---|---|---|
| 0.317 | 0.242 | 0.373 | 0.355 | 0.306 | 0.322 | 0.242 | 0.373 |

The worst case at fast and fast_wcs is the NMOS's own drop at the start of the 2.2 V stop into 10 ohm (sw at -0.37 V with about 230 mA), not the release. At slow_hot it is the late release at 1.6 V into 10 ohm (-5.8 mA).

## Costs

The replica's path from sw through R1, R1B and RV to vout carries about 86 uA while the PMOS is on, and the replica draws about 88 uA from vout while the NMOS is on. In deadtime_idle at typ the supply current with in high rose from 88.8 to 164.7 uA (crossing record of commit a8cb1b7 against the one before it). Against about 120 mW of load power on the test envelope the path costs about 0.14 mW, some 0.06 points of efficiency. The same bench's disabled current, read 20 to 65 ns after en falls, rose from 119.5 to 326.6 uA, because that window now lies inside the hold, where the zero-current comparator draws its bias. The quiescent row, read long after the stop, gave 1.94 mA in the sign-off run of 17bfd8e.

The snubber's devices raise the damper's off-state capacitance on sw from 43 to 110 fF, and its leakage out of vout with sw below vss from 7 to 191 uA and with sw at vdd + 0.5 V from 51 to 163 uA (damper_on at typ in the same record). sw goes there only while a body diode conducts, which the envelope runs show on no edge into 20 ohm. The snubber's NMOS gate returns to the damper's node low, which follows x rather than the snubber's own node xs. A netlist copy with a low node of its own for xs gave 76 uA below vss in damper_on at typ. It is left for the next revision of the damper.
