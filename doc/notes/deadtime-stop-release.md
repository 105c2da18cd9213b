# NMOS release at the end of a stop

A stop now ends in the NMOS phase: en low holds the NMOS on, and a comparator on sws releases it once the inductor current has fallen to zero, with a timer of about 250 ns as backstop. The first comparator, a common-gate pair, released at -39 to -48 mA in the stop bench at typ (vout 2.0 V), and the reversed current flew sw up to 4.3 V through the PMOS body diode. The NMOS saw 4.3 V from gate to drain.
Three causes were found in turn. The common-gate pair had little gain with its output near sws. A PMOS pair with its tail switched at its gate was kicked 3 V below vss when sw fell at the start of the hold, and took 5 ns to recover. At a few microamperes its output then slewed so slowly against the 3 mV/ns of sw that it crossed 20 to 25 mV late.
The comparator is now a PMOS pair biased with about 0.5 mA only in a hold, switched at its supply side (MPB0), with a second gain stage, and gn must have been high for about 10 ns (RT, CT) before a release counts. The zo side of the pair (MZ2) is 10 percent wider, so it trips about 5 mV early against the 3 ns that the latch and the NMOS driver take.
At 43 um the release came at +0.5 mA and sw still reached vdd + 0.45 V from the current that reversed during those 3 ns. At 44 um it came at +4.5 to +7 mA at typ, slow and fast, and sw fell only to -0.09 to -0.15 V before the damper took it up to vout.
A soft release, with gn discharged by a weak NMOS, was tried to damp the ring and was dropped, because the current kept reversing while the NMOS stayed on.

In the whole circuit two more faults showed. At 2 MHz the stop came in a PMOS phase, and the NMOS, armed through the three gates of the hold chain, came on 8 ns after the PMOS let go: sw fell to -1.04 V and the PMOS saw vdd + 1.03 V. The arming now takes enb and the release latch's relb directly (MPK1, MPK2, MNK1, MNK2), two gates from en, and the same run gave vdd + 0.30 V. The envelope runs at typ with the extracted op-amp and at the slow_bcs crossing also stopped with "timestep too small" at the release. Estimated wire loads of 10 fF on the hold logic's nets let both runs through.

The fixed lead held only at the 2.0 V stop. It was later replaced by a lead that follows the slope vout / L, described in the note on the stop released with current flowing below the 2.0 V stop.
