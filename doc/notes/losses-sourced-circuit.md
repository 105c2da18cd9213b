# Device parameters out of reach in a sourced measure script

The first loss script read the inductor's value and series resistance as @lbuck[inductance] and @rbuck[resistance]. A measure file that begins with a title line is read by `source` as a deck of its own, so ngspice makes an empty circuit current, and both reads failed with "no such device" in the test deck. The vectors of the run stay current and are unaffected.

The inductor's losses now come from its own voltages: the resistance loss from v(lx) - v(vout) and the energy that it gained from v(sw) - v(lx), each times i(lbuck). The bench saves v(lx) for it. On the short copies of the envelope deck at slow and fast (working tree of 2026-12-21, run to 10.2 us, window 9.1 to 10.1 us) the gained energy read -0.607 and -1.502 mW, within 0.001 mW of one half of L times the change of the squared current between the window's first and last time points.
