# Model switching frequency above the transistors'

The first fit of the averaged model gave 32.8 MHz at the typical corner on the test envelope, against 28.5 MHz from the transistor envelope run, although its efficiency was within 0.5 points. A transistor run of the envelope bench to 9.2 us, with the inductor current, sw and the comparator output written out, was read over the 0.5 us of steady tracking at 1.5 V before the sine. It switched at 30.1 MHz with 25 mA peak to peak of op-amp current. The trough of the op-amp current matched the model's within 0.3 mA, but its peak was 1.6 mA higher.

The cause is the body diode on the rising edge. Between the NMOS turning off and the PMOS turning on, sw sits near -1.25 V for about 1 ns, so the inductor current falls at (vout + 1.25 V)/L instead of vout/L for that time, and the op-amp current peaks about 1.25 mA higher. The model's ripple band now carries v_diode t_diode_rise / L, with t_diode_rise fitted from the power stage run as the diode's time while the buffer's input is high. The model's frequency fell to 31.1 MHz and its efficiency moved from 67.54 to 67.63%, against 68.04% on transistors (`make model CORNER=typ`).

The rest, about 9% at 20 ohm, was not traced. The transistor run switches at 30.1 MHz at a steady 1.5 V and at 28.5 MHz over the sine, while the model gives nearly the same frequency in both.
