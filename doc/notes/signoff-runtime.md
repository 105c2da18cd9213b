# Sign-off run time

The clean-clone `.ci/run` of 4fc1563 took 244.6 minutes of CPU on the 8-core machine, over the 170 minutes that let a two-core machine finish within CI's 120-minute limit. Its 74 simulations took 241 minutes: 15 envelope runs 122, 24 offset runs 61, the model's three corners 44, the loop bench and the divider fault 14, and the rest 1.

These changes brought it down. Each has a design note with its figures at typ before and after.

| Bench | Change | At typ |
|---|---|---|
| offset | the disabled switcher left out, with the dead-time buffer's input inverter as the comparator's load, the ramp and reset at reltol 1e-3 and a 10 ns largest step (note on the offset bench run time) | every offset within 0.02 uV and every trim code unchanged over nominal and samples 1 to 8, 27 to 34 s against 76 to 90 s |
| envelope | the handover loop preset near where it settles, the sine 0.35 us after done instead of 0.5 us, one envelope period at every frequency, KLU, and the search at reltol 1e-4 (notes on the handover loop's preset, the envelope bench timeline and the envelope run that hung) | efficiency within 0.06 points and tracking within 0.42 mV at 20 ohm, 10 ohm and 2 MHz |
| model | the power fit's inductor current ramped to near its final value, and 20 periods instead of 40 (note on the model fit's window) | model efficiency 67.704 to 67.694%, transistor efficiency 67.835 to 67.893%, model error 0.131 to 0.199 points, 533 s to 372 s of CPU for the bench |
| loop | KLU | every phase margin within 0.001 degree, 43.7 s to 40.8 s |
| quiescent | the switcher's own subcircuit, and the preset network's 5 uA while disabled | 2.3712 to 2.3763 mA |

The model bench's figures are from `signoff sim signoff/cavity_tracker.toml model --corner typ` on 4fc1563 and on the working tree of 6b8c4d5, and the loop's from two runs of its deck side by side, with and without KLU.

The clean-clone `.ci/run` of 6f3d1ba (empty HOME, ../shared beside it, nothing else running) then took 19.9 minutes and 105.7 minutes of CPU, user 6288 s and sys 55 s, measured with `/usr/bin/time -v`. signoff ran up to eight simulations at a time, and the one-minute load average, sampled every 20 s, was 5.4 on average and 8.2 at most. Its 74 simulations took 101.2 minutes, each timed from its deck to the last write of its log:

| Bench | Runs, 6f3d1ba | Minutes, 4fc1563 | Minutes, 6f3d1ba |
|---|---|---|---|
| envelope | 15 | 122 | 59.6 |
| offset | 24 | 61 | 15.0 |
| model, seven runs a corner | 21 | 44 | 18.4 |
| loop and the divider fault | 6 | 14 | 6.2 |
| noise, quiescent, the bias-diode fault and the trim range | 8 | 1 | 2.0 |

An earlier clean-clone run of 205ed0a was stopped once its hung envelope run was found (see the note on the envelope run that hung), so its times are not used here.

Not taken: a looser charge tolerance in the offset bench, which stopped a sample (note on the offset bench run time), and a shorter stop at the envelope's end, which costs about 12 s of a run at typ.

The stop bench, the new op-amp fault on the loop bench and the longer switcher netlist came next, and the clean-clone `.ci/run` of 17bfd8e took 105.6 minutes of CPU, with 79 simulations adding up to 102.1 minutes. The stop bench's three runs took 7.2 minutes and the Miller-switch fault's loop runs 2.3 minutes, while the envelope runs took 5.3 minutes less than in the run of 6f3d1ba, at a one-minute load average of 5.9 against 5.4.
