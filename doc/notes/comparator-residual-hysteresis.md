# Envelope run stopped while the comparator rested halfway

The envelope bench into 10 ohm at the slow corner stopped with "timestep too small" at 1.906 us, during the first settle cycle of calibration, in the nominal run and in the 2 MHz run alike (`signoff sim ... envelope --corner slow --at rload=10`, op-amp and trim DAC extracted). On the first circuit the same condition had stopped at 9.12 us, inside a decision of the comparator with the hysteresis on.

A rerun from 1.7 us with every node saved showed az high, the sensed op-amp current within 2.6 mV of the comparator's trip point, and the comparator's output stage drifting through mid-rail (out2 from 1.80 to 1.62 V in 14 ns). With hyst_en low the comparator had no hysteresis at all, so while az balanced the op-amp it could rest in its linear region with its output gates coupled back to the input stage.

A small sink (M35, 1.5 uA) now stays on the two steering transistors through M33 and M34 whatever hyst_en is, so the output regenerates on a few millivolts and never rests halfway. M14 is 5% narrower, so the hysteresis with hyst_en high stays near 60 mV. comparator_thresholds at typ now gives 58.4 mV of hysteresis, thresholds of +7.1 and -2.5 mV with hyst_en low (about +-4.8 mV around a trip point of 2.3 mV), and 7.0 and 4.5 ns to resolve 1 mV beyond each threshold. Referred to the op-amp input through the calibration read gain of at least 42 mV per mV, the residual band is about 0.1 mV, well inside the offset budget.
