# Body diode on every rising edge

With the PMOS turn-on waiting for gn to fall, the handover bench at typ (90 mA drawn from sw, 30 MHz) left sw at -1.2 to -1.5 V for 0.9 ns on each rising edge while gp sat at vdd, so the PMOS saw 4.58 V from gate to drain. In the envelope run of f38d582 the same edge gave 4.57 V at typ and 4.98 V at fast.
The interlock on gn was removed from the PMOS command, and the PMOS turn-on now runs in parallel with the NMOS turn-off through a current-starved stage (MNV) whose gate vctl is trimmed edge by edge. A sampling capacitor (CS) follows ngn, the state of gn, until gp arrives, and then shares its charge with vctl (CC). An edge on which gn left first pulls vctl up and the next edge earlier; an edge with overlap pulls it down. The NMOS disarm was slowed (MNR3, MPA) so that the NMOS lets go about when gp arrives, and gp falling pulls n2 up through a weak interlock (MPG).
The detector reads the order of the two gates rather than a dip of sw. A dip that the next edge can act on must reach about -0.4 V before a latch sees it within the 15 ps that the 5 pF node takes, which is the overstress itself. The gate order can be read with full-swing signals, and its trip points (MPD, MPQ) are set so that the loop settles with a few tens of picoseconds of overlap.
The falling edge had 0.25 ns of diode at -1.45 V with the NMOS started from gp's trip. The NMOS now starts from p1, two stages ahead of gp, through MNG. At 45 um it leaves no diode up to 130 mA; at 60 um it turned the NMOS on while the PMOS still carried 160 mA at 90 mA of load.
In the handover bench the worst sw on any edge was -0.29 V at 130 mA and -0.21 V at 90 mA at typ, slow and fast, with gate excesses of 0.25 V and 0.18 V, and the supply power at typ and 90 mA fell from 157.9 to 148.3 mW.
The gn detector's PMOS (MPD) was then cut from 16 to 6 um, which lets gn fall further before the loop counts it gone and so settles with less overlap. At 90 mA the supply power fell to 147 mW at typ and from 166 to 163 mW at fast, and the worst rising-edge sw went from -0.29 to -0.31 V at typ and from -0.27 to -0.36 V at slow, both at 130 mA.
