# Early NMOS turn-on in the dead-time buffer

The first buffer turned the NMOS on only after a NAND gate had seen gp high, through three more inverters. In power_loaded at typ, gn reached 0.5 V 0.78 ns after gp passed vdd - 0.7 V, and sw had crossed -0.4 V before gp even got there, so the NMOS body diode carried the full inductor current for about 0.9 ns on every falling edge.

## Circuit

The buffer now arms an NMOS turn-on gate (node n2) as soon as in falls with en high, and n2 drives the final gn stage directly. n2 falls when gp passes the trip of a 240 um PMOS against a 36 um NMOS. A DC sweep of gp puts that trip at 1.70 V (slow), 1.96 V (typ) and 2.24 V (fast), about vdd - 1.4 V. The n2 and gn edges then take about 0.25 ns, and gp passes vdd - 0.5 V within that time, so gn reaches 0.5 V 0.18 to 0.22 ns after the PMOS has stopped conducting. This delay is the fixed delay of the turn-on, and the dead_time_fall_ns figure of the benches shows it.

A sense of sw is the backstop. sw reaches an inverter through 2 kohm with two small clamps, and the inverter trips at 1.06 to 1.15 V over the corners, about a third of vdd. Its output adds a 4 um pull-down to n2, which is too weak to turn the NMOS on while gp is still low. The sense inverter is switched off with en, because sw sits at vout while the switcher is disabled.

When the inductor current is negative at a falling edge, sw rises instead of falling and only the gp path acts. In power_switching at slow, with -12.9 mA at one edge, sw rose to 3.74 V and gn reached 0.5 V 0.22 ns after gp passed 2.5 V.

The rising edge (NMOS off, then PMOS on) is the same circuit as before. The buffer's ports are now vdd, vss, in, en, sw, gp and gn, and the power stage is unchanged.

## Results

You can repeat every figure with `make sim BENCH=NAME CORNER=CORNER`. The before column is the first buffer in the same benches, which hold the damper off on sw and measure the power switch currents through their own 0 V sources. The loaded bench carries 110 to 120 mA. Loss is per 25 ns cycle, from all supply energy less the energy into the inductor.

| power_loaded | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| diode_ns, sw below -0.4 V per falling edge | 0.89 | 0.32 | 0.96 | 0.35 | 0.89 | 0.33 |
| diode_rise_ns, per rising edge | 1.01 | 0.99 | 1.12 | 1.10 | 0.94 | 0.96 |
| loss_pj | 1125 | 1075 | 1046 | 999 | 1198 | 1148 |
| switching_pj | 546 | 468 | 491 | 415 | 614 | 536 |
| shoot_through_pj | 0 | 0 | 0 | 0 | 0 | 0 |
| dead_time_fall_ns | 0.76 | 0.19 | 0.83 | 0.22 | 0.74 | 0.18 |
| gate_edge_gp_ns | 0.37 | 0.36 | 0.36 | 0.35 | 0.39 | 0.37 |
| gate_edge_gn_ns | 0.32 | 0.28 | 0.33 | 0.30 | 0.33 | 0.29 |
| delay_ns, in to the first gate edge | 1.30 | 1.36 | 1.39 | 1.45 | 1.29 | 1.34 |
| delay_make_ns, in to the second gate edge | 2.29 | 2.24 | 2.42 | 2.42 | 2.29 | 2.19 |
| vgs_p_peak_v and vgs_n_peak_v | 3.31, 3.34 | 3.31, 3.34 | 3.01, 3.04 | 3.01, 3.04 | 3.61, 3.64 | 3.61, 3.63 |
| vgd_p_peak_v | 4.71 | 4.67 | 4.36 | 4.34 | 5.06 | 5.00 |
| vgd_n_peak_v | 3.51 | 3.51 | 3.20 | 3.19 | 3.82 | 3.82 |

| power_switching, current near zero | typ before | typ after | slow before | slow after | fast before | fast after |
|---|---|---|---|---|---|---|
| loss_pj | 173 | 193 | 139 | 191 | 248 | 267 |
| il_avg_ma | 1.1 | -0.3 | -6.1 | -19.0 | 9.1 | 8.7 |
| diode_ns | 0.26 | 0 | 0 | 0 | 0.46 | 0 |
| shoot_through_pj | 0 | 0 | 0 | 0 | 0 | 0 |
| dead_time_fall_ns | 0.77 | 0.20 | 0.83 | 0.22 | 0.75 | 0.20 |
| vgd_p_peak_v | 4.03 | 3.46 | 3.11 | 3.08 | 4.38 | 3.98 |

One run of each bench was also made outside the corner set, with temporary corner files, before and after the change. No shoot-through was seen in any of them.

| Crossing | diode_ns before | diode_ns after | dead_time_fall_ns after | Slowest gate edge after (ns) |
|---|---|---|---|---|
| ff, 3.0 V, 85 C | 1.08 | 0.41 | 0.24 | 0.42 |
| ss, 3.0 V, 85 C | 1.28 | 0.48 | 0.29 | 0.47 |
| ff, 3.6 V, -20 C | 0.64 | 0.22 | 0.13 | 0.28 |

## Limits

The peak gate-to-drain voltage of the PMOS hardly moves, because the rising edge still leaves the body diode on for about 1 ns with sw at -1.6 V while gp sits at vdd. That stress is now set by the rising edge alone.

With little current at the falling edge, the NMOS now turns on while sw is still high and discharges the switch node, where the first buffer let the inductor current do part of it. power_switching loses 19 to 20 pJ more per cycle at typ and fast. At slow it loses 52 pJ more, of which 14 pJ is conduction, because the shorter fall dead time moved the bench's mean current from -6 to -19 mA.

The sense node reaches -1.2 V while sw is at -1.7 V, so the sense inverter's PMOS sees up to vdd + 1.2 V from gate to source during body-diode conduction. This is below the power PMOS's own gate-to-drain peak.

There is no whole-circuit figure for this change yet. The one envelope run at typ stopped with calibration not done by 8.5 us, so the switcher never started, and mismatch samples and the loop bench were not run.
