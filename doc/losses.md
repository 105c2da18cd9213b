# Losses while tracking

The envelope bench divides the power that the modulator loses on the test envelope into named losses. Each is taken from the currents and voltages of its own devices over the bench's measurement window, and their sum is held against the supply power less the load power, as the efficiency figure takes them. The figures are printed by `benches/measure/losses.ctl`, which the envelope bench sources after `benches/measure/envelope.ctl`.

## What each loss holds

| Loss | Figure | Measured as |
|---|---|---|
| Inductor resistance | `loss_inductor_mw` | (v(lx) - v(vout)) times i(lbuck), the drop across the inductor's series resistance times its current |
| Switch conduction | `loss_conduction_mw` | the power of the power PMOS and NMOS (channel ids times vds, plus the drain and source junctions) whenever it does not count as diode loss, so the overlap on each edge is included |
| Gate drive | `loss_gate_mw` | vdd times the currents of the PMOS in the last driver stages (XMPP3 into gp, XMPN3 into gn), counted against the supply while that gate sits above vdd |
| Body diode | `loss_diode_mw` | the power of the PMOS while sw is more than 0.4 V above vdd, and of the NMOS while sw is more than 0.4 V below vss, the levels of the bench's diode time |
| Op-amp quiescent | `loss_opamp_quiescent_mw` | the op-amp's loss less its ripple loss |
| Op-amp ripple current | `loss_opamp_ripple_mw` | the power of the output stage, ids(M7) (vdd - vout) + ids(M8) vout, less vdd times the stage's standing current |
| Bias | `loss_bias_mw` | v(bat) times the reference branch (XM1 of the bias cell) plus vdd times its five mirror outputs (XM2 to XM6) |
| Rest | `loss_rest_mw` | the supply power that no named device draws, and the power that vout feeds to anything but the load |
| Energy gained by the inductor | `stored_mw` | (v(sw) - v(lx)) times i(lbuck), which is no loss but enters the balance |
| Sum | `loss_sum_mw` | the nine rows above |
| Supply less load | `loss_total_mw` | the power of the battery, vdig and envelope sources less v(vout)^2 / R_L |
| Balance | `loss_balance_pct` | the sum less the supply less load, in percent of the latter |

The op-amp's loss is vdd times the currents of its PMOS at vdd (M2, M32, M30, M7, M9, M12, M35, M13, M36 and M18) less the power that it delivers at vout, vout times (ids(M7) - ids(M8)). The diodes M1 and M11 carry the bias cell's mirror outputs and count as bias. The output stage's standing current is the mean current of M7 at the instants where the output current crosses zero, interpolated between time points. The output current crosses zero twice in each switching cycle, and mid-slew, so the largest current that M7 and M8 carry at once would overstate the standing current (see the design note on the standing current).

The rest holds the comparator, the sense cell, the trim DAC, the level shifters, the damper, the driver stages ahead of the last ones, the calibration logic on vdig, the 0.1 ohm source resistance and the 50 ohm envelope source with the feedback divider on env. Its supply part is the battery, vdig and envelope power less the power of the currents that the named devices draw from vdd and from the battery. It also holds v(vout) times (ids(M7) - ids(M8) + i(lbuck) - v(vout) / R_L), the power that vout sends into the feedback divider, the output capacitance and the damper.

The body-diode figure is not junction current alone. With gn at 0 V and sw near -1.5 V the NMOS channel conducts in reverse as well, and the figure holds the channel's power with the junction's, because the dead time sets both.

## What the balance checks

The sum must match the supply less the load within 2% at each corner, and `scripts/losses.tcl` refuses a log where it does not. The balance checks the power stage and the inductor: each switch's power against the power it passes from vdd to sw, the inductor's resistance and the energy that it gained over the window. The supply currents of the op-amp, the gate drivers and the bias enter the rest with the opposite sign, so an error in one of them moves the rest by the same amount and leaves the balance alone. They are tested on known signals in `tests/losses.tcl` instead.

## Reading the devices

ngspice 45 gives the operating-point outputs of the kit's PSP103 instances as vectors. Every sg13_hv MOS is a subcircuit around one OSDI instance named `nsg13_hv_nmos` or `nsg13_hv_pmos`, so the output PMOS of the op-amp is `@n.xdut.xcore.xopamp.xm7.nsg13_hv_pmos[ids]`. The values include the device's m and ng. PSP reports ids and vds in the direction in which the device conducts, both positive when drain and source swap, as the NMOS does in each dead time, so ids times vds is the channel's power on both edges. The junction currents ijd and ijs are positive in forward bias. `.options savecurrents` saves no current of an OSDI device, and `.probe` reaches only the instances at the top of the deck, so neither gives a current inside the core.

The figures need these entries in the bench's `.save`, besides the nodes that `envelope.ctl` saves, and the window of the efficiency figure as `win_start` and `win_stop`:

```
.save v(lx)
+ @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ids] @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[vds]
+ @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ijd] @n.xdut.xcore.xswitcher.xpower.xmp.nsg13_hv_pmos[ijs]
+ @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ids] @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[vds]
+ @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ijd] @n.xdut.xcore.xswitcher.xpower.xmn.nsg13_hv_nmos[ijs]
+ @n.xdut.xcore.xswitcher.xdeadtime.xmpp3.nsg13_hv_pmos[ids] @n.xdut.xcore.xswitcher.xdeadtime.xmpn3.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xbias.xm1.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xm2.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xbias.xm3.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xm4.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xbias.xm5.nsg13_hv_nmos[ids] @n.xdut.xcore.xbias.xm6.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xopamp.xm7.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm8.nsg13_hv_nmos[ids]
+ @n.xdut.xcore.xopamp.xm2.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm32.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm30.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm9.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm12.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm35.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm13.nsg13_hv_pmos[ids] @n.xdut.xcore.xopamp.xm36.nsg13_hv_pmos[ids]
+ @n.xdut.xcore.xopamp.xm18.nsg13_hv_pmos[ids]
```

The op-amp's devices are named as in its schematic. The merged extraction must keep those names for the figures to run on the extracted op-amp (see the design note on the merged device names).

## Writing the table

`scripts/losses.tcl` reads the loss figures of one envelope log for each of typ, slow and fast, takes each log's corner from its path, checks the balance, and writes the table below between its markers. The rest of this file is kept. You name the run that made the logs as the first argument:

```
tclsh scripts/losses.tcl "RUN" doc/losses.md build/runs/envelope_typ/run.log build/runs/envelope_slow/run.log build/runs/envelope_fast/run.log
```

A missing corner, a log without one of the figures, a figure that is not a number and a balance outside 2% each stop it with a message, and the document is left as it was.

## Results

The table below was written by `scripts/losses.tcl` from the envelope logs at typ, slow and fast of the sign-off run that `.ci/run` made in a clean clone of commit 17bfd8e on the 8-core machine, with an empty HOME and nothing else running. The losses are taken over the bench's one-period window, which starts 0.25 us after the sine (8.6 to 9.6 us in that run, 15.35 to 16.35 us since calibration runs a search at each bias level).

The op-amp's quiescent and ripple losses together are the largest share at every corner, ahead of the switch conduction and the inductor's resistance, and the gate drive follows the supply from slow to fast. The body diode conducts on no edge of the window.

<!-- losses begin -->

Figures from the sign-off run that .ci/run made in a clean clone of commit 17bfd8e on the 8-core machine, with an empty HOME and nothing else running, written by scripts/losses.tcl from build/signoff/cavity_tracker/spec/envelope/typ/run.log, build/signoff/cavity_tracker/spec/envelope/slow/run.log, build/signoff/cavity_tracker/spec/envelope/fast/run.log.

| Loss (mW) | typ | slow | fast |
|---|---|---|---|
| Inductor resistance | 8.55 | 8.40 | 8.63 |
| Switch conduction | 13.38 | 13.93 | 14.24 |
| Gate drive | 4.24 | 2.90 | 5.79 |
| Body diode | 0.00 | 0.00 | 0.00 |
| Op-amp quiescent | 14.55 | 11.41 | 18.14 |
| Op-amp ripple current | 6.85 | 6.05 | 7.99 |
| Bias | 0.19 | 0.17 | 0.20 |
| Rest | 5.80 | 4.71 | 6.98 |
| Energy gained by the inductor | 1.78 | -0.51 | 0.57 |
| Sum | 55.33 | 47.06 | 62.55 |
| Supply less load | 55.35 | 47.05 | 62.56 |
| Sum against supply less load (%) | -0.04 | 0.01 | -0.01 |

<!-- losses end -->

## What the changes bought

Against the sign-off run of f38d582, the closed-loop handover removed the body diode from both edges. The efficiency on the test envelope went from 68.04, 70.05 and 65.88% to 67.83, 70.37 and 64.69% at typ, slow and fast in the sign-off run of 9db104d, against targets of 71% at typ and 69% at every corner, which are not met. The fast corner lost most. The tracking error in the same run was 24.8, 20.9 and 29.7 mV, within the 40 mV target.

The design sweep below found no point of the op-amp's tracking currents, the switch width and the hysteresis band that reaches the targets within 40 mV of tracking error. Its best point with today's tail, a class-AB current of 0.6, is now built (the bias cell's XM3 at 4.8 um, with the op-amp's Miller capacitor C1 at 5 pF for the idle margin). In the sign-off run of 17bfd8e the efficiency was 68.66, 71.15 and 65.43% at typ, slow and fast, against 67.83, 70.37 and 64.69% in the run of 9db104d and 67.89, 70.41 and 64.66% in the run of 6f3d1ba, so the point gained 0.74 to 0.83 points, short of the one point at every corner that the model's 1.1 points promised. The tracking error rose to 27.6, 23.7 and 33.3 mV, within the 40 mV target. No other point of the sweep was built, and the sweep's tables below are those of its run on f38d582, before the point was taken.

<!-- sweep begin -->
## Design point

The averaged model was fitted from block runs at each corner for every level of four knobs, one knob at a time, and run on the test envelope (a 1 MHz sine of 0.5 V amplitude about 1.5 V into 20 ohm) over the whole grid of levels. A point of the grid takes each parameter as the base fit plus the change that each knob's own fit makes to it, and the op-amp's output inductance and crossover times the ratio that each knob's fit makes. Each point was run twice, with the body diode as fitted and with the rising edge's diode time removed, as the closed-loop handover will do. This section is written by `make sweep-design` (scripts/sweep_design.tcl) from a run of the working tree of 2026-12-21 on commit f38d582, with uncommitted changes. The fits took the op-amp and trim DAC from their merged extraction and every other block from its schematic. No point of the grid was run in the envelope bench on transistors.

| Knob | Devices scaled | Levels, relative to today's |
|---|---|---|
| op-amp tail current (ib_amp) | bias XM2 | 0.8, 1.0, 1.25 |
| op-amp class-AB current (ib_ab) | bias XM3 | 0.4, 0.6, 0.8, 1.0 |
| power switch width and driver taper | power_stage XMP, power_stage XMN, deadtime XMPP2, deadtime XMNP2, deadtime XMPP3, deadtime XMNP3, deadtime XMPA, deadtime XMPG, deadtime XMNG, deadtime XMNA, deadtime XMPN3, deadtime XMNN3 | 0.8, 1.0, 1.25, 1.5 |
| hysteresis band | comparator XM14 | 0.75, 1.0, 1.25 |

The bias cell has no tracking level of its own, so its two op-amp mirrors move the quiescent and the tracking bias together. The trim DAC's mirror is left as it is.

### Parameters against each knob

Every value below comes from the fit's own block runs with the devices scaled, not from a scaling rule. The tables give the typical corner. The exponent is that of a power law through the lowest and highest level, at typ and, in parentheses, at slow and fast. For the band knob, band is the distance between the comparator's two thresholds in op-amp current (i_th_hi - i_th_lo) and mean is their midpoint.

| tail | Unit | 0.8 | 1.0 | 1.25 | Exponent |
|---|---|---|---|---|---|
| iq_idle | mA | 1.71 | 1.8 | 1.9 | +0.23 (+0.25, +0.21) |
| iq_track | mA | 4.65 | 4.9 | 5.2 | +0.25 (+0.27, +0.23) |
| iqo_track | mA | 1.64 | 1.64 | 1.64 | -0.00 (-0.00, -0.00) |
| leq_track | nH | 17.8 | 15.5 | 13.6 | -0.59 (-0.59, -0.59) |
| fc_track | MHz | 650 | 832 | 1.07e+03 | +1.12 (+1.24, +1.07) |
| ilim_track | mA | 99.5 | 99.8 | 100 | +0.01 (+0.01, +0.05) |

| classab | Unit | 0.4 | 0.6 | 0.8 | 1.0 | Exponent |
|---|---|---|---|---|---|---|
| iq_idle | mA | 1.13 | 1.36 | 1.58 | 1.8 | +0.50 (+0.48, +0.51) |
| iq_track | mA | 3 | 3.65 | 4.28 | 4.9 | +0.53 (+0.52, +0.54) |
| iqo_track | mA | 0.608 | 0.932 | 1.28 | 1.64 | +1.09 (+1.10, +1.08) |
| leq_track | nH | 20.8 | 18.1 | 16.5 | 15.5 | -0.32 (-0.33, -0.32) |
| fc_track | MHz | 635 | 729 | 789 | 832 | +0.29 (+0.32, +0.28) |
| ilim_track | mA | 101 | 101 | 100 | 99.8 | -0.02 (-0.02, -0.01) |

| width | Unit | 0.8 | 1.0 | 1.25 | 1.5 | Exponent |
|---|---|---|---|---|---|---|
| r_p | ohm | 2.89 | 2.26 | 1.77 | 1.48 | -1.06 (-1.08, -1.05) |
| r_n | ohm | 2.07 | 1.62 | 1.29 | 1.07 | -1.06 (-1.07, -1.05) |
| e_sw0 | pJ | 131 | 167 | 220 | 270 | +1.15 (+1.12, +1.16) |
| e_sw1 | pJ/mA | 1.02 | 1.06 | 1.01 | 1 | -0.03 (+0.02, -0.09) |
| t_diode | ns | 1.38 | 1.34 | 1.37 | 1.38 | +0.00 (+0.02, +0.05) |
| t_diode_rise | ns | 0.984 | 0.993 | 1.04 | 1.09 | +0.16 (+0.17, +0.20) |
| t_on | ns | 5.76 | 5.88 | 6 | 6.14 | +0.10 (+0.10, +0.10) |
| t_off | ns | 4.73 | 4.79 | 4.87 | 4.93 | +0.06 (+0.07, +0.06) |

| band | Unit | 0.75 | 1.0 | 1.25 | Exponent |
|---|---|---|---|---|---|
| band | mA | 4.45 | 5.69 | 6.95 | +0.87 (+0.85, +0.90) |
| mean | mA | 0.789 | 0.792 | 0.799 | +0.02 (+0.04, -0.02) |
| t_on | ns | 5.74 | 5.88 | 6.06 | +0.11 (+0.10, +0.12) |
| t_off | ns | 4.63 | 4.79 | 4.97 | +0.14 (+0.14, +0.13) |

The op-amp was also fitted with tail 1.25, classab 0.4, width 1.0, band 1.0 together. The table sets that fit beside the combination of the two single-knob fits.

| Figure | typ, fitted and combined | slow, fitted and combined | fast, fitted and combined |
|---|---|---|---|
| iq_track (mA) | 3.3, 3.31 | 3.09, 3.09 | 3.5, 3.5 |
| iqo_track (mA) | 0.607, 0.607 | 0.551, 0.551 | 0.655, 0.655 |
| leq_track (nH) | 18.3, 18.3 | 17.2, 17.2 | 20.9, 20.9 |
| fc_track (MHz) | 791, 819 | 956, 959 | 656, 668 |
| Efficiency (%) | 68.97, 68.97 | 70.76, 70.76 | 66.71, 66.71 |
| Tracking (mV) | 29.38, 29.33 | 25.03, 25.00 | 36.32, 36.22 |

### Ripple on transistors

The block bench opamp_square drives the inductor from a 40 MHz square switch node with the op-amp at tracking bias, vout at 1.5 V and 20 ohm, on the op-amp's schematic with the bench's 10 uA tail or class-AB bias sink scaled to each level. Its ripple is set beside the model's tracking error on the test envelope with the other knobs at today's level.

| Knob | Level | opamp_square ripple, typ, slow, fast (mV rms) | Model tracking, typ, slow, fast (mV) |
|---|---|---|---|
| tail | 0.8 | 30.8, 26.6, 37.2 | 28.5, 24.1, 35.2 |
| tail | 1.0 | 27.4, 23.6, 33.3 | 24.9, 21.0, 30.8 |
| tail | 1.25 | 24.4, 21.0, 29.8 | 21.8, 18.5, 27.1 |
| classab | 0.4 | 33.7, 29.7, 40.1 | 33.4, 28.4, 41.2 |
| classab | 0.6 | 31.5, 27.4, 37.8 | 29.0, 24.6, 35.8 |
| classab | 0.8 | 29.3, 25.3, 35.3 | 26.4, 22.4, 32.8 |
| classab | 1.0 | 27.4, 23.6, 33.3 | 24.9, 21.0, 30.8 |

### Margin of the op-amp

The model holds no loop stability, so every pair of tail and class-AB levels was run in the block bench opamp_zout at tracking bias, on the op-amp's schematic with the bench's two bias sinks scaled. The table gives the smallest margin of its five op-amp currents at typ, slow and fast, in degrees. Only pairs with at least 55 degrees at every corner are chosen from.

| tail | classab 0.4 | classab 0.6 | classab 0.8 | classab 1.0 |
|---|---|---|---|---|
| 0.8 | 60.7, 59.5, 58.7 | 65.2, 64.0, 63.0 | 68.3, 67.4, 66.1 | 70.6, 69.9, 68.4 |
| 1.0 | 55.3, 51.2, 54.7 | 59.2, 54.8, 58.6 | 62.3, 57.9, 61.6 | 64.8, 60.7, 64.0 |
| 1.25 | 47.7, 40.0, 49.6 | 50.2, 41.6, 52.7 | 52.5, 43.3, 55.3 | 54.6, 44.7, 57.5 |

### Chosen point

The targets are an efficiency of at least 71% at typ and 69% at every corner, with at most 40 mV of tracking error at every corner. No point of the grid that keeps the op-amp's margin meets them, even with the handover in place. Among those points within the tracking target at every corner, the chosen one comes nearest the efficiency targets, 1.71 points short at its worse target: tail 0.8, classab 0.8, width 1.25, band 1.25.

| Point | Body diode | Corner | Efficiency (%) | Tracking (mV) | Switching (MHz) |
|---|---|---|---|---|---|
| today | as fitted | typ | 67.63 | 24.9 | 31.1 |
| today | as fitted | slow | 69.67 | 21.0 | 28.8 |
| today | as fitted | fast | 65.19 | 30.8 | 30.9 |
| today | handover | typ | 68.71 | 24.9 | 32.8 |
| today | handover | slow | 70.78 | 21.0 | 30.7 |
| today | handover | fast | 66.19 | 30.8 | 32.4 |
| chosen | as fitted | typ | 68.92 | 30.3 | 28.9 |
| chosen | as fitted | slow | 71.15 | 25.6 | 27.1 |
| chosen | as fitted | fast | 66.32 | 37.5 | 28.4 |
| chosen | handover | typ | 69.97 | 30.3 | 30.3 |
| chosen | handover | slow | 72.26 | 25.6 | 28.7 |
| chosen | handover | fast | 67.29 | 37.5 | 29.6 |

The grid below is at the chosen point's other levels with the handover. Each cell gives the efficiency at typ, the lowest efficiency of the three corners and the highest tracking error of the three, as percent, percent and mV.

| tail | classab 0.4 | classab 0.6 | classab 0.8 | classab 1.0 |
|---|---|---|---|---|
| 0.8 | 71.2, 68.7, 47 | 70.6, 68.0, 41 | 70.0, 67.3, 37 | 69.4, 66.6, 35 |
| 1.0 | 70.9, 68.3, 41 | 70.2, 67.6, 36 | 69.6, 66.9, 33 | 69.0, 66.3, 31 |
| 1.25 | 70.4, 67.9, 36 | 69.8, 67.2, 31 | 69.2, 66.5, 29 | 68.6, 65.9, 27 |

### What each change buys

Each row moves one knob from today's level to the chosen one, with the others at today's, and gives the change of efficiency in points. The handover row removes the rising edge's diode time at today's point.

| Change | typ | slow | fast | Tracking at typ, slow, fast (mV) |
|---|---|---|---|---|
| op-amp tail current (ib_amp), 1.0 to 0.8 | +0.32 | +0.30 | +0.32 | 28.5, 24.1, 35.2 |
| op-amp class-AB current (ib_ab), 1.0 to 0.8 | +0.58 | +0.49 | +0.63 | 26.4, 22.4, 32.8 |
| power switch width and driver taper, 1.0 to 1.25 | +0.29 | +0.60 | +0.08 | 24.9, 21.0, 30.8 |
| hysteresis band, 1.0 to 1.25 | +0.06 | +0.06 | +0.04 | 24.9, 21.0, 30.8 |
| rising edge's handover | +1.07 | +1.11 | +1.00 | 24.9, 21.0, 30.8 |
| all of them | +2.33 | +2.59 | +2.10 | 30.3, 25.6, 37.5 |

### Devices at the chosen point

| Cell | Today | Chosen |
|---|---|---|
| bias | `XM2 ib_amp iref vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1` | `XM2 ib_amp iref vss vss sg13_hv_nmos w=6.4u l=4u ng=2 m=1` |
| bias | `XM3 ib_ab iref vss vss sg13_hv_nmos w=8u l=4u ng=2 m=1` | `XM3 ib_ab iref vss vss sg13_hv_nmos w=6.4u l=4u ng=2 m=1` |
| power_stage | `XMP sw gp vdd vdd sg13_hv_pmos w=270u l=0.5u ng=54 m=10` | `XMP sw gp vdd vdd sg13_hv_pmos w=340u l=0.5u ng=68 m=10` |
| power_stage | `XMN sw gn vss vss sg13_hv_nmos w=120u l=0.6u ng=24 m=10` | `XMN sw gn vss vss sg13_hv_nmos w=150u l=0.6u ng=30 m=10` |
| deadtime | `XMPP2 p2 p1 vdd vdd sg13_hv_pmos w=120u l=0.5u ng=12 m=1` | `XMPP2 p2 p1 vdd vdd sg13_hv_pmos w=150u l=0.5u ng=15 m=1` |
| deadtime | `XMNP2 p2 p1 vss vss sg13_hv_nmos w=45u l=0.6u ng=5 m=1` | `XMNP2 p2 p1 vss vss sg13_hv_nmos w=54u l=0.6u ng=6 m=1` |
| deadtime | `XMPP3 gp p2 vdd vdd sg13_hv_pmos w=600u l=0.5u ng=60 m=1` | `XMPP3 gp p2 vdd vdd sg13_hv_pmos w=750u l=0.5u ng=75 m=1` |
| deadtime | `XMNP3 gp p2 vss vss sg13_hv_nmos w=240u l=0.6u ng=24 m=1` | `XMNP3 gp p2 vss vss sg13_hv_nmos w=300u l=0.6u ng=30 m=1` |
| deadtime | `XMPA n2 armed vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6 m=1` | `XMPA n2 armed vdd vdd sg13_hv_pmos w=80u l=0.5u ng=8 m=1` |
| deadtime | `XMPG n2 gp vdd vdd sg13_hv_pmos w=240u l=0.5u ng=24 m=1` | `XMPG n2 gp vdd vdd sg13_hv_pmos w=300u l=0.5u ng=30 m=1` |
| deadtime | `XMNG n2 gp k vss sg13_hv_nmos w=36u l=0.6u ng=4 m=1` | `XMNG n2 gp k vss sg13_hv_nmos w=45u l=0.6u ng=5 m=1` |
| deadtime | `XMNA k armed vss vss sg13_hv_nmos w=96u l=0.6u ng=10 m=1` | `XMNA k armed vss vss sg13_hv_nmos w=124.8u l=0.6u ng=13 m=1` |
| deadtime | `XMPN3 gn n2 vdd vdd sg13_hv_pmos w=340u l=0.5u ng=34 m=1` | `XMPN3 gn n2 vdd vdd sg13_hv_pmos w=430u l=0.5u ng=43 m=1` |
| deadtime | `XMNN3 gn n2 vss vss sg13_hv_nmos w=200u l=0.6u ng=20 m=1` | `XMNN3 gn n2 vss vss sg13_hv_nmos w=250u l=0.6u ng=25 m=1` |
| comparator | `XM14 hs nb vss vss sg13_hv_nmos w=22.4u l=1u ng=2 m=1` | `XM14 hs nb vss vss sg13_hv_nmos w=28u l=1u ng=2 m=1` |
<!-- sweep end -->
