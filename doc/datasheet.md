# cavity-tracker datasheet

cavity-tracker is an envelope-tracking supply modulator on IHP SG13G2 with sg13_hv devices. It supplies the drain of the cellular power amplifier (PA) in a wearable's radio so that the supply follows the RF envelope, from a 3.0 to 3.6 V battery rail and between -20 and 85 C.

Two paths share the load current. A two-stage Miller op-amp with a class-AB output holds vout at env and supplies the fast part of the current. A 1/100 replica of the op-amp's output stage senses that current, and a hysteretic comparator, a dead-time driver and a PMOS/NMOS power stage turn it into a switched current through an external 1 uH inductor. This path has no clock and carries most of the load power, so the op-amp only handles the inductor's ripple. The op-amp runs at a quiescent bias while the switcher is disabled and at a tracking bias, with three times the tail, class-AB and trim currents, while it runs. The higher bias lowers the op-amp's output impedance and with it the output ripple.

At power-up a successive-approximation search in SystemVerilog trims the op-amp's offset through a 6-bit current DAC. It reads the sign of the offset with the op-amp's inputs shorted and the switcher off, once at each bias level, and the logic keeps a code for each level. While the switcher is disabled, a damper of about 450 ohm joins sw to vout so that the idle inductor cannot ring with the switch node.

## Block diagram

```
            env ──► feedback ──► opamp (2-stage Miller, class AB) ─────────────┬──► vout ── 5 pF MIM, PA (R_L)
                    (halves both)  │ ▲   ▲ boost                               │
                                   │ └── trim_dac ◄── level_up ◄── cal_sar      │ damper (switcher disabled)
                                   │ replica 1/100                  (vdig)     │ 1 uH + 1.571 ohm (off chip)
                                   ▼                                  ▲        │
                                 sense ──► comparator ──► deadtime ──► power_stage ──► sw
                                           (hysteresis)    buffer      (PMOS/NMOS)
            iref ──► bias ──► every block             comparator ──► level_down ──┘ (sign, to cal_sar)
```

The feedback network halves both env and vout onto the op-amp's inputs, so the op-amp runs at a gain of 2 with its inputs between 0.35 and 1.1 V. The logic runs from vdig, every analog block runs from vdd, and level shifters join the two.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 3.0 to 3.6 V | battery rail |
| vss | supply | 0 V | ground |
| vdig | supply | 1.08 to 1.32 V, 1.2 V nominal | core supply of the calibration logic |
| iref | input | 10 uA | bias reference, sourced into the pin |
| clk | input | 4 MHz, vdig level | calibration clock |
| rst_n | input | vdig level | low holds the logic in reset, and its rising edge starts calibration |
| en_sw | input | vdig level | allows the switcher and selects the tracking bias |
| env | input | 0.7 to 2.2 V | the wanted output voltage |
| vout | output | 0.7 to 2.2 V | PA supply, with 5 pF of MIM capacitance on chip |
| sw | output | vss to vdd, below vss in dead times | switch node to the external inductor |
| done | output | vdig level | calibration finished |

The inductor (1 uH in series with 1.571 ohm, a Q of 40 at 10 MHz) connects sw to vout outside the chip, and the PA load connects vout to vss.

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply vdd | 3.0 | 3.3 | 3.6 | V |
| Ambient temperature | -20 | 27 | 85 | C |
| Logic supply vdig | 1.08 | 1.2 | 1.32 | V |
| Bias reference iref | | 10 | | uA |
| External inductor | | 1 | | uH |
| Inductor series resistance | | 1.571 | | ohm |
| PA load | 10 | 20 | 30 | ohm |
| Output vout and envelope env | 0.7 | | 2.2 | V |
| Calibration clock | | 4 | | MHz |

The whole-circuit figures in this datasheet were taken with the sources below, and you should drive the IP in the same way to reach them. The supplies rise in 1 us through 0.1 ohm. env, clk, rst_n and en_sw are driven through 50 ohm with 1 ns edges, and clk and the controls swing between vss and vdig.

### Start-up and calibration

Hold rst_n low for at least two clock cycles after the supplies are up. While it is low, the logic holds the trim at code 32 with the switcher off. The rising edge of rst_n starts two searches of 27 clock cycles each, the first at the bias level that en_sw does not select and the second at the one it selects, and done rises 53 cycles after the edge. The specification allows 64 cycles. Hold env steady while the search runs, because the search trims the offset at the op-amp's input level of that moment. The benches hold env at 1.5 V and start the envelope only after done.

When done rises, the loop closes and the switcher starts if en_sw is high. If you raise en_sw after done, the logic raises the bias on a later clock cycle and loads the code found at tracking bias on the same edge, and the switcher starts with the bias. If you lower en_sw, the switcher stops at once and the bias falls on a later clock cycle, with the code found at quiescent bias loaded on the same edge. Until the bias falls, the op-amp runs disabled at tracking bias, where with no load its phase margin falls below 50 degrees at the slow corner, so keep clk running. Neither change opens the loop, and the code in use always belongs to the bias in use. The stop ends in the NMOS phase: the NMOS stays on until the inductor current has fallen to zero, which takes about L times the current over vout (50 ns from 100 mA at 2 V), and the damper then holds sw near vout. If nothing holds vout, the current decays without crossing zero, and a timer ends the hold after about 0.8 us at typ (0.5 to 1.4 us over the corners and crossings).

### Envelope

The test envelope is a 1 MHz sine of 0.5 V amplitude about 1.5 V, which the rows below use at 20 ohm and 10 ohm. A 2 MHz sine is tested as a stretch row. env must stay between 0.7 and 2.2 V, which keeps the op-amp's inputs between 0.35 and 1.1 V.

## Specification rows

The table is written by `make datasheet` from the figures of one sign-off run, which is named above it. Each row holds at every corner that the specification sets for it, and where a row has mismatch samples, the worst sample at each corner is shown. The margin is the figure less the limit for a lower limit, and the limit less the figure for an upper limit, so a negative margin is a miss. A row with no figure at a corner shows "not measured", and a stretch row is printed and gates nothing. The sign-off report keeps each distinct value of a row once, so the loop bench's 33 cases show as 31 to 33 values. The source tells you which netlists the figure comes from: the whole circuit on transistors with the op-amp and trim DAC extracted from their layout, the drawn op-amp and trim DAC alone from their extracted layout, the averaged model against the transistors, the logic's Icarus bench, or the kit's OpenROAD flow.

<!-- rows: generated by scripts/datasheet_table.tcl -->

Figures from the sign-off run that .ci/run made in a clean clone of commit 17bfd8e on the 8-core machine, with an empty HOME and nothing else running.

| Corner | Transistors | Supply (V) | Temperature (C) | Passives |
|---|---|---|---|---|
| typ | tt | 3.3 | 27 | typical |
| slow | ss | 3.0 | -20 | wcs |
| fast | ff | 3.6 | 85 | bcs |

| Row | Corner | Limit | Figure | Margin | Source |
|---|---|---|---|---|---|
| Efficiency, 1 MHz envelope (1.5 V mean, 0.5 V amplitude) into 20 ohm, op-amp extracted (%) | typ | at least 55 | 68.66 | +13.66 | transistors, op-amp and trim DAC extracted |
|  | slow | at least 55 | 71.15 | +16.15 | transistors, op-amp and trim DAC extracted |
|  | fast | at least 55 | 65.43 | +10.43 | transistors, op-amp and trim DAC extracted |
| RMS tracking error over the 1 MHz test envelope (mV) | typ | at most 50 | 27.61 | +22.39 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 50 | 23.71 | +26.29 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 50 | 33.33 | +16.67 | transistors, op-amp and trim DAC extracted |
| Op-amp input offset after start-up calibration, magnitude, fixed-seed mismatch (mV), worst of 8 samples | typ | at most 1.5 | 0.5064, worst of 8 values | +0.9936 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 1.5 | 0.3359, worst of 8 values | +1.164 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 1.5 | 0.4868, worst of 8 values | +1.013 | transistors, op-amp and trim DAC extracted |
| Start-up calibration time in 4 MHz clock cycles, whole circuit (cycles) | typ | at most 64 | 26 | +38 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 64 | 26 | +38 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 64 | 26 | +38 | transistors, op-amp and trim DAC extracted |
| Op-amp input-referred noise at 1 MHz, .noise with the switcher off (an estimate) (nV/rtHz) | typ | at most 25 | 9.685, worst of 2 values | +15.31 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 25 | 9.066, worst of 2 values | +15.93 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 25 | 10.38, worst of 2 values | +14.62 | transistors, op-amp and trim DAC extracted |
| Op-amp loop phase margin, loaded by the power stage and 10 ohm, and unloaded with the switcher disabled (deg) | typ | at least 50 | 64.29, worst of 33 values | +14.29 | transistors, op-amp and trim DAC extracted |
|  | slow | at least 50 | 64.9, worst of 33 values | +14.9 | transistors, op-amp and trim DAC extracted |
|  | fast | at least 50 | 63.51, worst of 30 values | +13.51 | transistors, op-amp and trim DAC extracted |
| Supply current, switcher disabled, op-amp holding 1.5 V unloaded (mA) | typ | at most 3 | 1.939 | +1.061 | transistors, op-amp and trim DAC extracted |
| Efficiency with the test envelope into 10 ohm (%) | typ | at least 50, stretch | 66.81 | +16.81 | transistors, op-amp and trim DAC extracted |
|  | slow | at least 50, stretch | 65.74 | +15.74 | transistors, op-amp and trim DAC extracted |
|  | fast | at least 50, stretch | 65.91 | +15.91 | transistors, op-amp and trim DAC extracted |
| RMS tracking error with a 2 MHz envelope (mV) | typ | at most 50, stretch | 28.31 | +21.69 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 50, stretch | 23.9 | +26.1 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 50, stretch | 33.99 | +16.01 | transistors, op-amp and trim DAC extracted |
| Op-amp input offset before trim, magnitude (printed, no limit) (mV), worst of 8 samples | typ | printed, no limit, stretch | 6.154, worst of 8 values |  | transistors, op-amp and trim DAC extracted |
|  | slow | printed, no limit, stretch | 5.765, worst of 8 values |  | transistors, op-amp and trim DAC extracted |
|  | fast | printed, no limit, stretch | 6.781, worst of 8 values |  | transistors, op-amp and trim DAC extracted |
| Share of the load power that the switching path delivers, nominal (%) | typ | at least 50 | 95.74 | +45.74 | transistors, op-amp and trim DAC extracted |
| Share of the load power that the switching path delivers, with mismatch (%), worst of 2 samples | typ | at least 50 | 95.39, worst of 2 values | +45.39 | transistors, op-amp and trim DAC extracted |
|  | slow | at least 50 | 94.84, worst of 2 values | +44.84 | transistors, op-amp and trim DAC extracted |
|  | fast | at least 50 | 95.7, worst of 2 values | +45.7 | transistors, op-amp and trim DAC extracted |
| Averaged model against transistors on the efficiency row's condition (pp) | typ | at most 3 | 0.193 | +2.807 | model against transistors |
|  | slow | at most 3 | 0.332 | +2.668 | model against transistors |
|  | fast | at most 3 | 0.183 | +2.817 | model against transistors |
| Calibration cases that the self-checking bench ran (cases) | typ | at least 200 | 301 | +101 | Icarus |
| Calibration cases that failed in the self-checking bench (cases) | typ | at most 0 | 0 | 0 | Icarus |
| Outputs unknown after reset (outputs) | typ | at most 0 | 0 | 0 | Icarus |
| Routing DRC violations of the calibration logic (count) | typ | at most 0 | 0 | 0 | OpenROAD |
| Worst setup or hold slack, slow corner, 5% derate (ns) | typ | at least 0 | 0.853 | +0.853 | OpenROAD |
| Worst setup or hold slack, fast corner, 5% derate (ns) | typ | at least 0 | 0.065 | +0.065 | OpenROAD |
| Largest of the four power-gate voltages less the corner's vdd, from done to the end of a stop (V) | typ | at most 0.4 | 0.1629 | +0.2371 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 0.4 | 0.1489 | +0.2511 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 0.4 | 0.1794 | +0.2206 | transistors, op-amp and trim DAC extracted |
| Largest of the four power-gate voltages less the corner's vdd, from done to the end of a stop, into 10 ohm (V) | typ | at most 0.4 | 0.3159 | +0.08413 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 0.4 | 0.2899 | +0.1101 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 0.4 | 0.3436 | +0.0564 | transistors, op-amp and trim DAC extracted |
| Largest of the four power-gate voltages less the corner's vdd, from done to the end of a stop, with a 2 MHz envelope (V) | typ | at most 0.4 | 0.1629 | +0.2371 | transistors, op-amp and trim DAC extracted |
|  | slow | at most 0.4 | 0.1489 | +0.2511 | transistors, op-amp and trim DAC extracted |
|  | fast | at most 0.4 | 0.1794 | +0.2206 | transistors, op-amp and trim DAC extracted |
| Largest power-gate voltage less the corner's vdd after a stop, worst of the stop bench's 20 cases (V) | typ | at most 0.4 | 0.3171 | +0.08291 | transistors, switcher from its schematics, op-amp stand-in |
|  | slow | at most 0.4 | 0.2419 | +0.1581 | transistors, switcher from its schematics, op-amp stand-in |
|  | fast | at most 0.4 | 0.3735 | +0.02652 | transistors, switcher from its schematics, op-amp stand-in |
| Input offset that code 0 gives against the DAC's zero, smaller of the two bias levels, extracted op-amp and trim DAC (mV) | typ | at least 20 | 23.12 | +3.125 | extracted layout |
|  | slow | at least 20 | 21.37 | +1.369 | extracted layout |
|  | fast | at least 20 | 25.44 | +5.445 | extracted layout |
| Input offset that code 63 gives against the DAC's zero, smaller of the two bias levels, extracted op-amp and trim DAC (mV) | typ | at least 20 | 23.21 | +3.211 | extracted layout |
|  | slow | at least 20 | 21.47 | +1.469 | extracted layout |
|  | fast | at least 20 | 25.53 | +5.532 | extracted layout |

<!-- end of rows -->

## Efficiency against load and output level

<!-- efficiency sweep: filled from the efficiency sweep record -->
Efficiency in percent from the averaged model at the typical corner, for a 1 MHz sine envelope of 0.5 V amplitude about the mean in the first column. It comes from `make sweep-eff` on commit 3702d3d, and doc/sweep_eff.md gives the slow and fast corners of the same run.

| Mean (V) | 10 ohm | 15 ohm | 20 ohm | 25 ohm | 30 ohm |
|---|---|---|---|---|---|
| 1.2 | 62.6 | 63.2 | 61.7 | 59.4 | 57.0 |
| 1.3 | 63.8 | 65.0 | 63.9 | 61.9 | 59.7 |
| 1.4 | 64.9 | 66.6 | 65.8 | 64.2 | 62.2 |
| 1.5 | 66.0 | 68.0 | 67.6 | 66.2 | 64.5 |
| 1.6 | 66.9 | 69.4 | 69.3 | 68.2 | 66.6 |
| 1.7 | 67.7 | 70.6 | 70.8 | 69.9 | 68.6 |

Three points of the grid were run on transistors at the typical corner, beside the model.

The op-amp and trim DAC are simulated from their extracted layout where it is newer than their schematics, and every other block from its schematic.

| Load (ohm) | Mean (V) | Transistors (%) | Model (%) | Difference (points) | Switching, transistors and model (MHz) | Tracking, transistors and model (mV) |
|---|---|---|---|---|---|---|
| 10 | 1.2 | 63.2 | 62.6 | -0.7 | 24.5, 30.6 | 22.6, 23.9 |
| 20 | 1.5 | 68.0 | 67.6 | -0.4 | 28.5, 31.1 | 25.1, 24.9 |
| 30 | 1.7 | 68.9 | 68.6 | -0.3 | 29.0, 30.7 | 26.1, 25.0 |
<!-- end of efficiency sweep -->

## Averaged model

`model/cavity_tracker_avg.va` is a Verilog-A model of the whole modulator for OpenVAF, with the inductor inside it. It averages the switcher over one switching cycle and abstracts the op-amp at both bias levels, and every loss is a parameter fitted from short block runs at the corner. Use it for long sweeps, for example of load and output level, where the transistor envelope bench takes too long. `make model CORNER=typ` writes its model card to `build/model/typ/model.spice`, and `benches/model/model_envelope.sp` shows how to instantiate it. doc/model.md gives its equations, its parameters at the three corners and its limits.

In the sign-off run that the rows table names, the model gave 67.63, 69.67 and 65.19% on the test envelope at typ, slow and fast, against 68.04, 70.05 and 65.88% on transistors, within 0.7 points at every corner against the specification's 3. Its switching frequency reads 9 to 13% above the transistors', so take the model's efficiency and tracking error, not its frequency.


Each plot is written by `make plots` from the output of its own run, and its title names the source and the corner.

![Efficiency against load](plots/efficiency.png)

Efficiency against the PA load at output means of 1.2, 1.5 and 1.7 V. The lines come from the averaged model at each corner, and the markers from the transistor spot checks of `make sweep-eff` in a clean clone of commit 3702d3d. Points that failed in the sweep are counted at the foot of the plot and are not drawn.

![vout and env over one envelope period](plots/envelope.png)

vout and env over one period of the test envelope (9.5 to 10.5 us) at the typical corner, from the envelope bench with the op-amp and trim DAC extracted. The ripple at about 28 MHz is the switcher's. The run behind the plot, `make tb-typ` in a clean clone of commit 3702d3d, printed an efficiency of 68.0%, a tracking error of 25.1 mV and a switching frequency of 28.5 MHz.

![Op-amp closed-loop output impedance](plots/zout.png)

The op-amp's closed-loop output impedance at zero op-amp current and vout 1.5 V, at both bias levels, from the opamp_zout block bench on the schematics at the typical corner. The impedance rises with frequency from a few megahertz up to the loop crossover, and the output ripple is this impedance times the ripple current. Between 10 and 100 MHz the tracking bias lowers it by a factor of 3.0 to 3.4, for example from 18.4 to 5.6 ohm at 40 MHz (`make plots` in a clean clone of commit 3702d3d).

![Drawn op-amp and trim DAC](plots/layout.png)

The drawn op-amp with its replica, and the trim DAC, as the layout script places them. `make plots` draws the picture again from the GDS files that `make opamp-layout` writes into `build/layout/`.

## Gate stress

The dead-time buffer keeps the body diodes of the power stage from conducting, so the power gates see their supply plus the drop of the switch that is on, and no more. The envelope bench reads the four gate voltages of the power devices (gate to source and gate to drain of each) from done to the end of the stop that ends the run, and prints the largest less the corner's supply as gate_excess_v. It must be at most 0.4 V at every corner into 20 ohm, into 10 ohm and with the 2 MHz envelope, and the design target is 0.2 V. In the sign-off run named in the rows above it was 0.16, 0.15 and 0.18 V at typ, slow and fast into 20 ohm, 0.32, 0.29 and 0.34 V into 10 ohm and 0.16, 0.15 and 0.18 V at 2 MHz. Into 20 ohm it is set by the NMOS channel's drop at the inductor's valley current (sw at about -0.2 V while gp sits at vdd), and into 10 ohm by the same drop at up to 230 mA.

The stop bench (`benches/stop.sp`) stops the switcher on its own, with the dead-time buffer, power stage, damper and inductor on transistors and the op-amp replaced by a source behind 22 nH, within the 7 to 29 nH of closed-loop output inductance that opamp_zout gives at typ. It stops 3 ns into an NMOS phase and 0.5 ns into a PMOS phase at vout 0.8, 1.2, 1.6 and 2.1 V into 10 and 30 ohm, and at 2.2 V into 10 ohm and 1.5 V into 20 ohm with the source opened at the stop, as at a sleep entry. It prints each case and the worst gate excess, which the row stop_gate_stress holds to 0.4 V: 0.32, 0.24 and 0.37 V at typ, slow and fast in the same run. A case fails if the NMOS is still on at its end.

| Stop | What ends the hold | Release current |
|---|---|---|
| vout held, any level | the zero-current comparator, with a lead of vout / L from a replica of the NMOS | -6 to +10 mA over the corners and crossings, damped by the snubber |
| vout left to the load | the backstop, 0.5 us at fast_cold to 1.4 us at slow_hot | under 0.3 mA |

The release currents are from the stop bench's case lines in the runs that made the record Block benches over corners and crossings (`make crossings` on commit 18e037c). Note that at a 3.6 V supply every power gate still sees the whole supply across its oxide for nearly all of each period, from gate to source while its switch is on and from gate to drain while it is off, above the 3.3 V rating of the hv gate in the kit's *SG13G2 Process Specification* (sections 2.4 and 2.5).

## Running the targets

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim and Icarus Verilog, OpenVAF, Magic, netgen, KLayout, the `signoff` command, and Python 3 with its venv module and access to PyPI for matplotlib. Add `BUILD=build/NAME` to a simulation target to keep its runs in a folder of your own. Note that the layout picture always uses the drawn cells in `build/`, whatever BUILD is.

| Target | What it does |
|---|---|
| `make tb-typ` | runs the envelope bench at the typical corner and prints efficiency and tracking error, and writes the waveform of vout and env into `BUILD/runs/envelope_typ/` |
| `make corners CORNER=slow SEED=1` | runs the envelope bench at one corner with one mismatch sample |
| `make opamp-layout`, then `make opamp-pex` | draws the op-amp and trim DAC, checks them against their schematics and extracts them for the row benches |
| `make cal CORNER=typ` | runs the calibration logic's Icarus bench, then the offset bench with the whole circuit less the switcher, which stays disabled through the search |
| `make model`, then `make sweep-eff` | fits the averaged model from block runs, then sweeps the load and the output mean, and writes `doc/sweep_eff.md` and `BUILD/sweep/sweep_eff.csv` |
| `make plots` | runs the output impedance bench at both bias levels, installs matplotlib in `BUILD/venv` and writes the plots into `doc/plots/` |
| `make datasheet RUN="NAME"` | writes the rows of the last sign-off run, the specification's and the project's own, into this datasheet, under the run name that you give, and the typical corner of `doc/sweep_eff.md` into its efficiency section |

`make plots` reads the runs that `make tb-typ`, `make sweep-eff` and `make opamp-layout` leave behind, and it stops with an error that names the missing run's target if one of them is not there. Use `PLOTS="envelope zout"` to write only some of the plots. `make datasheet` reads `build/signoff/cavity_tracker/spec/values.csv` and `build/signoff/opamp_core/spec/values.csv`, which `signoff run` writes for the whole circuit and for the drawn cells, and it fails if either is missing or holds a line that it cannot read.
