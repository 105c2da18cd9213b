# Handover loop preset far from its settled value

While the switcher is disabled, the handover loop's control voltage vctl is preset by a replica of the current-starved stage. MPV and about 460 kohm of rppd (RP) feed a diode-connected NMOS (MNVR, 4 by 4.8 um, a twentieth of one MNV finger in W/L), and MNVS passes its gate voltage onto vctl while en is low. MPV and MNVS open together when en rises. The network then draws nothing while the switcher runs, and the charge left on RP drains into the replica instead of vctl. The feed current rises with vdd and falls with rppd, as the current of MNV at the settled vctl does. A 10 um finger with its drain at its gate carries 72, 100 and 123 uA at the settled vctl at slow, typ and fast, and the feed is 0.79, 1 and 1.25 times its typical value.

The preset has to land close to the settled value, not merely on the overlap side. Near balance the loop corrects about 1.8 times the error on each edge. At typ and fast it settles into a two-edge cycle, and at slow it rings down. At slow an edge 6 mV below the settled value already takes sw below -0.4 V at about 130 mA. A first replica, 30 mV above the settled value at slow, undershot to 0.951 V after the first edge and gave -0.54 V on the second.

| Corner | Settled vctl (V) | Preset (V) | Added current while disabled (uA) |
|---|---|---|---|
| typ | 0.944 to 0.970 | 0.950 | 5.1 |
| slow | 0.972 to 0.974 | 0.978 | 4.0 |
| fast | 0.906 to 0.950 | 0.924 | 6.4 |

The settled range and the preset are from the power-fit deck at both fit points (runs of 4a30742). The current is the difference of the cell's operating point with en low between MPV on and MPV off. In a copy of the dead-time buffer's idle bench at typ with an added window from 320 to 348 ns, the disabled supply current rose from 95.6 to 101.1 uA (4fc1563 against 4a30742).

## Cause

MPV used to pull vctl to vdd, the overlap side. From there the loop came down by about 7% of vctl on each edge and took 18 to 21 rising edges (0.65 to 0.76 us at 36 ns) to come within 3 mV of its settled range. Its last full step landed below the settled value, and the body diode conducted on one or two edges at the end of the approach at 0.6 V at every corner and at 0.25 V at slow.

## Settling in the power-fit deck

Each run lasts 40 periods of 36 ns, at voffset 0.6 V (about 130 mA) and 0.25 V (about 31 mA), with the old preset on 4fc1563 and the replica on 4a30742. The edge count is that of the rising edges after enable until vctl stays within 3 mV of its settled range. The diode time is the total with sw below -0.4 V over the run.

| Corner | voffset (V) | Edges, old preset | Edges, replica | Diode, old preset (ns) | Diode, replica (ns) |
|---|---|---|---|---|---|
| typ | 0.6 | 18 | 0 | 0.10 on edge 18 | 0 |
| typ | 0.25 | 18 | 0 | 0 | 0 |
| slow | 0.6 | 21 | 1 | 0.29 on edges 17 and 19 | 0 |
| slow | 0.25 | 19 | 0 | 0.08 on edge 17 | 0 |
| fast | 0.6 | 18 | 0 | 0.06 on edge 18 | 0 |
| fast | 0.25 | 18 | 0 | 0 | 0 |

With the replica, the lowest sw in the first ten periods is -0.357, -0.338 and -0.320 V at 0.6 V and -0.238, -0.236 and -0.215 V at 0.25 V at typ, slow and fast. In the same periods neither power gate is more than vdd + 0.26 V from sw.

The fit's figures over the last four periods still move at period 40. The inductor current, which the bench's 150 ns step drives to 93.6 mA over periods 3 to 7 at the 0.25 V point at typ against 31.7 mA at period 40, decays with about eight periods. With the replica, every figure over four periods is within 1% of its 40-period value from period 28 or 29 at 0.6 V but only from period 39 at 0.25 V at all three corners, so the deck kept its 40 periods until the step was set per fit point (see the design note "Model fit read the handover loop before it settled").

## Model fit

`make model CORNER=typ` on 4fc1563 and on 4a30742, both with 40 periods, gave these values. The other parameters did not change.

| Parameter or figure | Old preset | Replica | Change |
|---|---|---|---|
| e_sw0 (pJ) | 312.27 | 313.18 | +0.3% |
| e_sw1 (nJ/A) | 0.6098 | 0.5974 | -2.0% |
| t_on (ns) | 6.505 | 6.436 | -1.1% |
| t_off (ns) | 4.733 | 4.733 | 0 |
| efficiency_model_pct | 67.704 | 67.697 | 0 |
| tracking_model_mv | 24.86 | 24.86 | 0 |
| switching_model_mhz | 31.51 | 31.66 | +0.5% |

e_sw1 moved because neither fit point had settled at period 40. The old preset's long overlap drove the inductor current higher, and at period 40 it was still 33.00 and 130.42 mA against 31.74 and 129.35 mA with the replica. t_on moved with the power stage's rising delay, which is read on the one rising edge after period 36. At typ that edge has vctl at 0.944 V with the old preset and at 0.967 V (0.970 V at 0.25 V) with the replica, the two phases of the loop's two-edge cycle, and the delay is 0.07 ns shorter at both points.

## Block benches

The switching and loaded switching benches measure from 400 to 500 ns, over edges 16 to 19 after enable. At typ (4fc1563 against 4a30742) these figures moved by more than 1%.

| Figure | Switching, old | Switching, replica | Loaded, old | Loaded, replica |
|---|---|---|---|---|
| loss_pj | 436.5 | 447.3 | 1257.8 | 927.1 |
| il_avg_ma | -26.3 | -49.0 | 133.5 | 112.4 |
| cond_pj | 30.6 | 104.6 | 813.9 | 562.1 |
| switching_pj | 405.9 | 342.7 | 443.9 | 365.0 |
| shoot_through_pj | 136.5 | 69.9 | 83.3 | 37.5 |
| shoot_through_peak_ma | 390.3 | 191.9 | 281.3 | 95.7 |
| dead_time_rise_ns | -0.548 | -0.359 | -0.555 | -0.347 |
| diode_rise_ns | 0 | 0 | 0.021 | 0 |
| delay_ns | 2.663 | 2.822 | 2.667 | 2.810 |
| delay_make_ns | 2.358 | 2.728 | 2.356 | 2.756 |
| gp_fall_ns | 0.365 | 0.443 | 0.360 | 0.432 |
| gn_fall_ns | 0.246 | 0.425 | 0.258 | 0.442 |
| gp_rise_ns | 0.299 | 0.302 | 0.279 | 0.282 |
| gate_edge_gp_ns | 0.365 | 0.443 | 0.360 | 0.432 |
| gate_edge_gn_ns | 0.366 | 0.425 | 0.367 | 0.442 |
| dead_time_fall_ns | -0.244 | -0.248 | -0.223 | -0.227 |
| vgs_n_peak_v | 3.414 | 3.316 | 3.407 | 3.316 |
| vgd_p_peak_v | 3.385 | 3.428 | 3.532 | 3.488 |
| vgd_n_peak_v | 3.385 | 3.428 | 3.528 | 3.488 |
| sw_min_v | -0.011 | 0.000 | -0.453 | -0.279 |

In the idle bench only idle_disabled_ua moved, from 119.46 to 116.67 uA. Its window starts 20 ns after en falls.

## Whole circuit

In the envelope bench at typ on 4a30742, with vctl written out, vctl was 0.950 V when the switcher was enabled at 8.001 us, and on each of the 49 rising edges up to the stop it read between 0.951 and 0.975 V, from the first edge on. The run gave 67.83% and 24.78 mV at 28.0 MHz, with no body-diode time and a gate excess of 0.16 V.

## Mismatch

The preset was not run against mismatch on its own. In the sign-off run of 6f3d1ba the six mismatch envelope runs (samples 1 and 2 at typ, slow and fast) had no body-diode time in the window and 0.147 to 0.179 V of gate excess from done, against 0.149 to 0.179 V in the nominal runs.
