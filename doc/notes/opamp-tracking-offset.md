# Systematic offset at the tracking bias

After the output devices were halved and the floating source stepped 3.5 times, the closed-loop input offset at trim code 32 was 1.9 mV at the quiescent bias and 8.6 mV at the tracking bias, at the fast corner. The floating sink M21 mirrors the stack diode at twice its length, so its ratio moves with the step, and the surplus current flowed into trim_n. The same offset made `opamp_square` read 32.5 mV instead of 38.3 mV, because it moved the op-amp's mean current to -5.3 mA, where L_eq is lowest. M21 is now 68 um and the boost part of the floating source 28 um, which leave 0.1 to 0.4 mV at the quiescent bias and 0.2 to 1.0 mV at the tracking bias over the three corners. Note that the ripple bench is only meaningful while the op-amp's mean current stays near zero.
