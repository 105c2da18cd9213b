# Envelope run into 10 ohm stopped in a comparator decision

With the residual hysteresis in place, the envelope bench into 10 ohm at the slow corner still stopped with "timestep too small" at 10.29 us, in the switching phase (`signoff sim ... envelope --corner slow --at rload=10`, the nominal run; the 2 MHz run and both mismatch samples ran to the end). A rerun from 10.2 us with every node saved showed the comparator halfway through a decision with its hysteresis on (out2 from 2.32 to 2.11 V, da and db crossing), the same place as the first circuit's stop at 9.12 us. The loop through the steering transistors regenerates there, and Newton's method could not converge at the step sizes the truncation error asked for.

The same deck was rerun three times from the start with one change each. With rshunt=1e8 it gave 64.98% efficiency and 17.01 mV of tracking error, with abstol=1e-10 and vntol=1e-5 it gave 65.02% and 17.05 mV, and with reltol=3e-4 it had not reached the sine after the other two had finished. Every bench now runs with abstol=1e-10 and vntol=1e-5 besides the earlier settings, which loosen only the convergence test (100 pA and 10 uV) and add no conductance to the circuit.
