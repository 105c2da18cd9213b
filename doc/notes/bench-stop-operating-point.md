# Stop bench lost cases to their operating points

The first stop bench ran each of its 20 cases as its own transient. At typ one to three cases of the 20 stopped before their first step: gmin stepping and source stepping both failed, and the cases that failed moved when the comparator stand-in or the netlist changed. Each failing operating point had the switcher disabled with the stand-in commanding the PMOS, because the inductor current started at zero, below the band. With the PMOS command held off the same operating points converged.

The band stand-in now adds a 5 V offset that holds the PMOS command off until 20 ns, when the switcher is enabled. Every case runs in one transient, which solves one operating point only. Each case disables the switcher, sets its level and load with `alter`, enables the switcher 30 ns later, and stops it at its phase. The deck checks after every pause that the run reached it, and that a phase came within 500 ns of the arming time.

A first version of the band was an ideal switch with hysteresis. Its state at the operating point was ambiguous, and the smooth band that replaced it solves at the operating point without stepping when it holds the PMOS command off.

At slow, 2.1 V into 10 ohm, the inductor current topped out near 220 mA with the PMOS held on, and the band's top at 223 mA was never reached, so the run waited for an NMOS phase until its 40 us end. A band centred at 0.8 of (vdd - vout) / 4.1 ohm still took more than 500 ns to reach its top at slow_hot. The band is now centred at the load current or at (vdd - vout) / 6 ohm, whichever is lower, and a case fails if no phase comes within 500 ns of its arming time.
