# Gate edges over 0.5 ns at slow and hot

The first sizing of the early NMOS turn-on gave a gp fall of 0.51 ns in power_loaded and a gn rise of 0.52 ns in power_switching at ss, 3.0 V and 85 C, a crossing run with a temporary corner file. The first buffer gave 0.49 and 0.48 ns there. The gp sense adds about 9 % to the gate load of gp, and n2 carries more drain capacitance than the old predriver node, so both final stages had less drive than they needed.

The gp pull-down went from 200 to 240 um and the gn pull-up from 300 to 340 um, with the n2 pull-down devices at 36 and 96 um instead of 30 and 80 um. The same runs then gave 0.47 and 0.47 ns, and the three corners give 0.28 to 0.37 ns.
