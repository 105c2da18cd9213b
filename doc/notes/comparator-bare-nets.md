# Offset runs stopped while the comparator crossed its trip point

A clean-clone CI run with the residual hysteresis and the looser convergence test lost 5 of the 24 offset runs to "timestep too small": typ samples 4, 6 and 7 and fast samples 6 and 7, at 2.0 to 7.8 us, inside calibration. A rerun of typ sample 7 from 1.98 us with every node saved showed az just released and the sensed op-amp current crossing the comparator's trip point at about 0.7 mV/ns, with out2 drifting from 2.13 to 1.96 V and outb leaving the rail, the same slow crossing as in the earlier stops.

The five samples were rerun with one change each:

| Change | Runs that ended |
|---|---|
| No residual hysteresis (the looser test kept) | 4 of 5 |
| Default convergence test (the residual hysteresis kept) | 5 of 5 |
| 2 fF on each steering and output net of the comparator | 5 of 5 |
| rshunt=1e8 | 4 of 5 |

The default test had already failed the 10 ohm envelope run (see the note on the comparator decision in the 10 ohm run), so the schematic took 2 fF wire-load estimates on the comparator's nine nets that had only junction and overlap capacitance (hsa, hsb, hs, hr, out, outb and the three tails). A whole offset row with them (`signoff run ... --only spec`) still lost typ sample 2 at 4.93 us and fast sample 2 at 1.96 us, in the same kind of crossing. Each change moves the stops to other samples, so none of them removes the cause.

A rerun of those two and six others with itl4=100 stopped at the same instants, so Newton's iteration limit is not the cause. With reltol=1e-4 all eight ran to the end, with the same offset_mv as the runs that had ended before to four digits (for example 0.4604 for typ sample 7), in 90 s each with eight running together. The offset bench now sets reltol=1e-4 in its own deck, which overrides the sign-off setting for that bench alone. The envelope bench keeps reltol=1e-3, because its runs take eight minutes and none of its 15 runs stopped in the last sign-off run. The wire-load estimates stay, as the nets do carry wiring.

With the dead-time buffer of this revision the offset row lost fast sample 4 at 7.42 us inside the search ("trouble with node vdig") in the clean-clone run of commit 909c89c, with reltol 1e-4. The same deck ran to the end with reltol 5e-5 and, in about the same time, with the step limited to 2 ns, both giving 0.534 mV. The offset bench now limits the step to 2 ns. The limit has since gone, see the note on the offset bench run time.
