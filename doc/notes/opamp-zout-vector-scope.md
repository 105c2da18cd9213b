# Bias level lost in the output impedance bench

The first opamp_zout run at the typical corner with the quiescent-bias pass added printed "vector other_level is not available" in its log. The level was held in a vector made with `let` before the extra `ac` sweep, and that sweep made a new plot current, so the `if` that chose the file name no longer found it. The file landed under the right name only because the failed test fell through to the other branch. The test now reads `boost_level`, which `.csparam` places in the constant plot where every analysis can see it, and the log is free of warnings. The tracking-bias curve reads 5.62 ohm at 39.9 MHz against the printed 5.64 ohm at 40 MHz. A copy of the run with `boost=0`, whose printed figures are those of the quiescent bias, gave 18.47 ohm at 40 MHz, against 18.41 ohm at 39.9 MHz in the quiescent curve of the normal run.
