# Damper resistance above target

The first damper had a 16 um NMOS and a 32 um PMOS behind 300 ohm of rppd. damper_on at typ gave 438 to 632 ohm over vout 0.7 to 2.2 V and vdd 3.0 and 3.6 V, against a target of about 450 ohm. The transmission gate alone measured 170 to 330 ohm, about twice the sizing estimate, which had been taken with the gate in parallel with the resistor.

Both widths were doubled. damper_on then gave 371 to 467 ohm at typ, 390 to 513 ohm at slow and 354 to 436 ohm at fast. The capacitance that the off damper adds to sw went from 20 fF to 35 fF, and to 43 fF with the devices that were added later for the off-state leakage.
