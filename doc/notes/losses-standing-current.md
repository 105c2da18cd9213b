# Op-amp standing current overstated in the loss split

The first loss split took the output stage's standing current as the largest current that M7 and M8 carried at once in the window. On a short copy of the envelope deck at typ (working tree of 2026-12-21, extracted op-amp, run to 10.2 us, window 9.1 to 10.1 us) that read 4.97 mA, and with the other 1.61 mA of the op-amp's supply the op-amp quiescent loss came to 21.6 mW, against 4.9 mA of quiescent supply in the fitted model.

The output current crosses zero twice in each switching cycle while both devices slew, so the current that M7 carries at a crossing spreads from 2.33 to 5.02 mA over the 57 crossings of that window. The largest of them is the worst crossing, not the standing current. The split now takes the mean current of M7 at the crossings, interpolated between time points, which reads 3.42 mA there and puts the op-amp quiescent loss at 16.5 mW and the ripple loss at 6.3 mW. The sum of the two is unchanged.
