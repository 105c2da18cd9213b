# Sinking margin lost with indirect compensation and a nulling resistor

Returning the NMOS-gate Miller branch into mirror_low_n, with its 1 um rppd nulling resistor still in series, dropped the margin in `opamp_zout` at the fast corner and tracking bias to 14 deg at -10 mA and 12 deg at -16 mA, with the crossover near 370 to 400 MHz. A longer resistor made it worse. The resistor limits the compensation current above 1 / (R C), so the loop gain flattens there and crosses over where the output and mirror poles already take the phase. The resistor was removed and the capacitor raised to 4 pF, which gives 79 and 82 deg at those currents and still at least 194 MHz of crossover.
