# Shoot-through figure caught drain capacitance current

The first shoot_through_pj integrated the smaller of the two power switch currents whenever both flowed from vdd towards vss. With the first buffer it read 1.32 pJ and 9.1 mA in power_loaded at typ. All of it came at the PMOS turn-on, where the rising sw charges the NMOS drain junction while gn is at 0.2 V and the NMOS channel is off.

The figure now counts only while both gates have at least 0.4 V of drive. A DC check of the power devices at ff and 85 C, with 3.3 V across them, gave 37 uA for the NMOS and 89 uA for the PMOS at 0.4 V. A limit of 0.3 V still caught the Miller kick of gn to 0.33 V at the fast corner. With 0.4 V the figure reads 0 for the first buffer and for the new one at every corner that was run.
