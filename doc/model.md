# Averaged model

`model/cavity_tracker_avg.va` is a continuous-time Verilog-A model of the whole modulator for OpenVAF. It carries the long sweeps that the transistor benches cannot, such as the efficiency sweep of `make sweep-eff`. Each corner has its own parameter set, fitted from short block runs at that corner, and the sign-off bench `model` compares the fitted model with one transistor envelope run on the efficiency row's condition.

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | battery rail and ground |
| env | input | the wanted output, loaded by the envelope divider |
| en_sw | input | allows the switcher and selects the tracking bias, threshold v_th |
| vout | output | PA supply, with the inductor's current, the op-amp's current and 5 pF |
| fsw_mhz | output | switching frequency in MHz, as a voltage |
| ripple_mv | output | rms output ripple in mV, as a voltage |

The inductor (l_ind, r_ind) is inside the model, so a bench connects only the supplies, env, en_sw and the PA load. The calibration is not modelled, and the op-amp is taken as trimmed.

## Equations

The op-amp is a single-pole loop around an output resistance. Its internal node follows dVa/dt = wc (env - vout), with a finite DC gain a0, and its output current is i_op = ilim tanh((Va - vout) / (rout ilim)). With rout = wc L_eq the closed-loop output impedance is rout s / (s + wc), which is the inductance L_eq well below the crossover. Every op-amp parameter has a quiescent (idle) and a tracking value, and en_sw blends between them.

The switcher is averaged over one switching cycle. The inductor current i_L is a state, L di_L/dt = v_sw - vout - r_ind i_L, and the switch node is replaced by its average

    v_sw = d vdd - r_eff i_L - v_diode t_diode f_sw,   r_eff = r_p D + r_n (1 - D),   D = vout / vdd

The hysteretic loop is represented by the mean op-amp current that it settles to and by its switching frequency. The inductor slopes are up = (vdd - vout - (r_p + r_ind) i_L) / L and dn = (vout + (r_n + r_ind) i_L) / L. The op-amp current overshoots each threshold by the slope times the loop delay. Before the PMOS turns on, the body diode holds sw near -v_diode for t_diode_rise, so the inductor current falls faster for that time and the upper peak grows by v_diode t_diode_rise / L. Hence

    dI   = (i_th_hi - i_th_lo) + t_on dn + t_off up + v_diode t_diode_rise / L
    f_sw = 1 / (dI / up + dI / dn)
    I_m  = (i_th_hi + i_th_lo) / 2 + (t_on dn + v_diode t_diode_rise / L - t_off up) / 2

The duty cycle d is the feed-forward of vout and the drops, plus 2 pi f_avg L (i_op - I_m), clipped to 0 to 1. This is a current loop of bandwidth f_avg that holds the mean op-amp current at I_m, as the cycle-by-cycle hysteretic loop does. f_avg (20 MHz) is the one parameter that is not fitted, because the averaged model has no cycle to take it from.

The supply current holds every loss:

| Loss | Supply current |
|---|---|
| Switches' on-resistance | in d i_L through r_eff, and (r_eff + r_ind) dI^2 / 12 / vdd for the ripple |
| Switching energy per cycle | f_sw (e_sw0 + e_sw1 i_L) / vdd |
| Body-diode conduction | in d i_L through v_diode t_diode f_sw |
| Op-amp quiescent and ripple current | iq - iqo, plus the class-AB output's PMOS current i/2 + sqrt(i^2/4 + iqo^2) averaged over the triangle from I_m - dI/2 to I_m + dI/2 |
| Bias currents | i_bias |
| Inductor resistance | in d i_L through r_ind, and in the ripple term |
| Dividers | vout / r_fb, env / r_env |

The ripple at the output is the ripple current through the op-amp's output inductance. The ripple current's slope is (v(sw) - v(vout)) / L, so the output ripple is about (L_eq / L) times the rms of v(sw) - v(vout), which is sqrt(vout (vdd - vout)) for an ideal switch. The model's tracking error adds this ripple to the averaged error in quadrature.

## Fit

`scripts/model.tcl` runs three block decks from `benches/model/` at the corner, five runs in all, and fits every parameter from their figures. `make model CORNER=typ` runs the fit alone and writes `build/model/CORNER/model.spice` (the model card) and `params.csv`, and then runs the model once on the test envelope. The drawn op-amp and trim DAC are taken from their merged extraction when `make opamp-pex` has written it, as in the row benches.

| Parameters | Block run | How |
|---|---|---|
| iq, iqo | opamp_fit: bias, feedback, op-amp and trim DAC, sense, comparator | op-amp and trim DAC supply at 0 and +-10 mA of output current. iqo solves the class-AB law from the three. |
| leq, fc | opamp_fit | L_eq is the mean of the closed-loop impedance over 2 pi f at 25 MHz at -10, 0 and +10 mA. fc is the crossover of the single-pole loop that gives this L_eq and the measured impedance peak. |
| ilim | opamp_fit | output current into 1 ohm to 0.5 V and to 2.5 V, the smaller one |
| i_bias | opamp_fit | sense, comparator and iref supply currents at tracking bias |
| r_fb, r_env | opamp_fit | divider currents at the operating point |
| i_th_hi, i_th_lo, sense part of t_on and t_off | opamp_fit, tracking bias | the op-amp current at each comparator edge on a slow ramp, then the delay from the crossing of that threshold to the comparator edge on ramps at vout/L and (vdd - vout)/L |
| r_p, r_n | power_ron | each switch on, 100 mA through it |
| e_sw0, e_sw1, v_diode, t_diode, t_diode_rise, buffer part of t_on and t_off | power_fit: dead-time buffer, power stage, damper and level shifter switching the inductor at 27.8 MHz, at about 30 and 127 mA | loss per cycle less the conduction while a gate is fully on and less the body-diode energy, as a line in the current. The diode drop is its energy over its time and current, t_diode_rise is the diode's time while the buffer's input is high, and the delays run from the buffer's input to sw at half supply. The supply is 0.1 ohm, as the envelope bench's battery, with 200 pF of ideal decoupling, so the switching energy holds the loss of the pulsed PMOS current in that 0.1 ohm (about 30 pJ at 136 mA). |

The fitted parameters of the three corners, from the fits of `make sweep-eff` in a clean clone of commit 3702d3d:

| Parameter | Unit | typ | slow | fast |
|---|---|---|---|---|
| iq_idle, iq_track | mA | 1.80, 4.90 | 1.62, 4.50 | 1.96, 5.25 |
| iqo_idle, iqo_track | mA | 0.50, 1.64 | 0.45, 1.51 | 0.54, 1.76 |
| leq_idle, leq_track | nH | 41.1, 15.5 | 38.3, 14.5 | 47.0, 17.7 |
| fc_idle, fc_track | MHz | 260, 832 | 294, 961 | 219, 670 |
| ilim_idle, ilim_track | mA | 101, 100 | 77, 76 | 103, 107 |
| i_bias | mA | 0.51 | 0.50 | 0.52 |
| r_fb, r_env | kohm | 7.95 | 8.68 | 7.24 |
| r_p, r_n | ohm | 2.26, 1.62 | 2.81, 1.52 | 1.98, 1.75 |
| e_sw0 | pJ | 167 | 122 | 230 |
| e_sw1 | pJ/mA | 1.06 | 1.00 | 1.07 |
| v_diode | V | 1.25 | 1.21 | 1.24 |
| t_diode | ns | 1.34 | 1.51 | 1.33 |
| i_th_hi, i_th_lo | mA | 3.64, -2.05 | 3.13, -1.84 | 4.48, -2.16 |
| t_on, t_off | ns | 5.88, 4.79 | 5.93, 4.93 | 6.13, 4.84 |

## Agreement with the transistors

The sign-off bench `model` fits the model at the corner, runs it on the efficiency row's condition (a 1 MHz sine of 0.5 V amplitude about 1.5 V into 20 ohm), runs the transistor envelope bench once with the op-amp and trim DAC extracted, and prints model_error_pp, the difference of the two efficiencies in points. The specification allows 3 points at every corner. The figures below are from the sign-off run of the clean-clone `.ci/run` of commit 592adb4.

| Corner | Model (%) | Transistors (%) | model_error_pp | Switching, model and transistors (MHz) | Tracking, model and transistors (mV) |
|---|---|---|---|---|---|
| typ | 67.63 | 68.04 | 0.40 | 31.1, 28.5 | 24.9, 25.1 |
| slow | 69.67 | 70.05 | 0.38 | 28.8, 26.5 | 21.1, 21.3 |
| fast | 65.19 | 65.88 | 0.69 | 30.9, 27.5 | 30.8, 30.2 |

The model reads low at every corner, by 0.4 to 0.7 points. The three transistor checks of the efficiency sweep, at 10 ohm and a 1.2 V mean, 20 ohm and 1.5 V and 30 ohm and 1.7 V, agree within 0.7 points as well (doc/sweep_eff.md).

## The fault that moves the model

The planted fault narrow_miller_switch draws the switch of the op-amp's cascode Miller branch (M22) at 2 um instead of 20 um, so about ten times its on resistance sits in series with the Miller capacitor. The sign-off run catches it on the phase-margin row, whose loop bench is short. `signoff sim signoff/cavity_tracker.toml loop --corner typ,slow,fast` gave a smallest margin of 64.3, 64.9 and 63.5 degrees on commit eb51701, and 12.3, 10.2 and 14.3 degrees in switcher-disabled unloaded cases on a copy of it with the patch applied and `make all opamp-pex` run.

The op-amp is one of the blocks that the model is fitted from. The fault raises the peak of the closed-loop impedance, from which the fit reads the loop crossover, so the crossover parameters move. `make model CORNER=typ` was run once on commit eb51701 and once on the patched copy.

| Figure at the typical corner | Without the patch | With the patch |
|---|---|---|
| fc_idle (MHz) | 218 | 679 |
| fc_track (MHz) | 723 | 1740 |
| leq_idle (nH) | 49.7 | 49.7 |
| leq_track (nH) | 18.15 | 18.25 |
| iq_idle, iq_track (mA) | 1.36, 3.65 | 1.36, 3.65 |
| Model efficiency on the test envelope (%) | 68.86 | 68.86 |
| Model tracking on the test envelope (mV) | 29.08 | 29.23 |

The model's efficiency hardly moves, because its loss terms hold the op-amp's currents and L_eq, which the fault leaves nearly as they were. The model bench, with its transistor envelope run, was not run under the patch.

## Limits of the model

The model's switching frequency is above the transistors', so its ripple current dI is below theirs by as much. The switching loss and the op-amp's ripple loss move in opposite directions with dI, which is why the efficiency still agrees within a point. After the rising edge's diode time was added to the ripple band (doc/notes/model-switching-frequency.md), the model runs 9 to 13% fast on the test envelope at the three corners and 25% fast at 10 ohm and a 1.2 V mean.

The model has no temperature or supply dependence of its own. Each corner has its own fit, so use the fit of the corner that you simulate. The op-amp's block runs are at vout 1.5 V. The transistor checks of the efficiency sweep at means of 1.2 and 1.7 V (vout 0.7 to 2.2 V) show how well they carry over the op-amp's output range.
