# One envelope period against two

The envelope bench now measures one period of the 1 MHz envelope, from its first peak at 8.75 us to its second at 9.75 us, with the sine starting 0.25 us after done, where it measured two periods from 9.5 us with the sine from 9 us. The first one-period runs at typ read 68.15% against 67.67% for two periods on the same circuit, 0.48 points apart.
Most of that came from the inductor's stored energy. One period ends at another point of the switching cycle than it starts, and the inductor held 0.72 mW times 1 us less energy at the end, which the load received without the supply paying for it. The efficiency figure now takes the inductor's energy gain over the window, from (v(sw) - v(lx)) i(lbuck), out of the supply power.
With that, a two-period run at typ (the same bench with the sine from 9 us and the window from 9.5 to 11.5 us, with the op-amp and trim DAC extracted) gave 67.89% and 24.70 mV. The one-period run of the sign-off at typ gave 67.83% and 24.79 mV, so the shorter window moves the efficiency by 0.06 points and the tracking error by 0.09 mV. The two-period run used the dead-time buffer before its stop was armed from enb, which changes nothing inside the window. It was run by hand from a copy of the bench, outside `make`.
