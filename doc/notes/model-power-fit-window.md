# Model fit read the handover loop before it settled

With the closed-loop handover, the model bench of the clean-clone run of commit 9db104d gave 61.46, 65.90 and 57.55% from the model against 67.83, 70.37 and 64.69% on transistors, 4.5 to 7.1 points apart against the specification's 3. The power stage's block run (power_fit) measured its switching energy over periods 12 to 16 after enable, while the handover loop, preset to the overlap side while disabled, was still converging, so it read 857 pJ a cycle at 153 mA.
The run now lasts 40 periods and measures the last four. At typ it then read 392 pJ at 130 mA, and `make model CORNER=typ` gave 67.70% against the 67.83% of the transistor run. The slow and fast corners were not run again before this was written.
