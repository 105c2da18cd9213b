# Model fit read the handover loop before it settled

With the closed-loop handover, the model bench of the clean-clone run of commit 9db104d gave 61.46, 65.90 and 57.55% from the model against 67.83, 70.37 and 64.69% on transistors, 4.5 to 7.1 points apart against the specification's 3. The power stage's block run (power_fit) measured its switching energy over periods 12 to 16 after enable, while the handover loop, preset to the overlap side while disabled, was still converging, so it read 857 pJ a cycle at 153 mA.
The run now lasts 40 periods and measures the last four. At typ it then read 392 pJ at 130 mA, and `make model CORNER=typ` gave 67.70% against the 67.83% of the transistor run. The slow and fast corners were not run again before this was written.

With vctl preset from a replica of the starved stage (see the design note "Handover loop preset far from its settled value"), the loop is settled from the first edge at typ, slow and fast, and the 40 periods are now set by the inductor current. The bench's 150 ns step drives it past its final value, and it then decays with about eight periods. In runs of 4a30742 at both fit points and all three corners, every figure over four periods was within 1% of its 40-period value from period 28 or 29 at 0.6 V, but only from period 39 at 0.25 V, where il was still falling by 0.4 to 0.5% a period at period 40. The run therefore keeps its 40 periods.
