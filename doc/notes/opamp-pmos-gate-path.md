# Sourcing margin lost with both Miller branches in the cascode

With both Miller capacitors returned into mirror_low_n, `opamp_zout` at the fast corner and tracking bias gave 22 deg at +10 mA and 10 deg at +16 mA, although the ripple in `opamp_square` fell to about 28 mV. While M7 sources the current, gate_p is driven only through the floating NMOS, whose 1 mS or so against the PMOS gate capacitance puts a pole near 100 MHz. The PMOS gate therefore keeps a direct Miller branch of 0.7 pF. Its nulling resistor is 4 um of rppd, because 8 um, chosen first at the fast corner, left only 46 and 42 deg at +10 and +16 mA at the slow corner, where the wcs resistor is larger and moves the zero below the crossover.
