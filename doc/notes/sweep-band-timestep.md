# Model fit stopped by a wider hysteresis band at the fast corner

With the comparator's hysteresis sink (XM14) drawn at 1.5 times its width, the op-amp run of the model's fit at tracking bias (opamp_fit) stopped at the fast corner with "timestep too small" at 1.96 us. The stop came on the comparator's falling decision during the slow ramp, so the run printed no lower threshold and no delays. The same run at 1.25 times the width went through.
The comparator alone switched both ways in comparator_thresholds at the fast corner with the same 1.5 times width, at +97.7 and -83.9 mV against +69.2 and -54.6 mV at today's width. The circuit is therefore not stuck, and the stop is the simulator's.
The design sweep stops at 1.25 times today's band. A wider band can be swept once opamp_fit runs through at the fast corner with it, for example with reltol 1e-4, which let other SG13G2 runs past the same error.
