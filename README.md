# cavity-tracker

cavity-tracker is a hybrid envelope-tracking supply modulator for the cellular power amplifier of a wearable's radio. It is built on IHP SG13G2 with sg13_hv devices, runs from a 3.0 to 3.6 V battery rail between -20 and 85 C, and supplies the PA's drain so that it follows the RF envelope.

A two-stage Miller op-amp with a class-AB output sets the output voltage and supplies the fast current. A 1/100 replica of its output stage senses that current, and a hysteretic comparator, a dead-time buffer and a PMOS/NMOS power stage turn it into a switched current through an external 1 uH inductor, with no clock. The switching path carries most of the load power, so the op-amp only handles the ripple. At power-up a successive-approximation search in SystemVerilog trims the op-amp's offset through a 6-bit current DAC, with the op-amp's inputs shorted and the switcher off.

```
            env ──► feedback ──► opamp (2-stage Miller, class AB) ─────────────┬──► vout ── 5 pF MIM, PA (R_L)
                    (halves both)  │ ▲                                         │
                                   │ └── trim_dac ◄── level_up ◄── cal_sar      │
                                   │ replica 1/100                  (vdig)     │ 1 uH + 1.571 ohm (off chip)
                                   ▼                                  ▲        │
                                 sense ──► comparator ──► deadtime ──► power_stage ──► sw
                                           (hysteresis)    buffer      (PMOS/NMOS)
            iref ──► bias ──► every block             comparator ──► level_down ──┘ (sign, to cal_sar)
```

## Results

Every figure below is from the schematic (leaf cells netlisted from xschem, with junction areas and estimated wire loads, and no layout extracted). They come from one `signoff run signoff/cavity_tracker.toml` of this revision on an 8-core machine, the same run that `make test` makes, and rows are judged at the corners of the locked limits: typ (tt, 3.3 V, 27 C), slow (ss, 3.0 V, -20 C) and fast (ff, 3.6 V, 85 C). Mismatch runs use fixed seeds.

| Row | Limit | typ | slow | fast | Status |
|---|---|---|---|---|---|
| Efficiency, 1 MHz envelope into 20 ohm (%) | at least 55 | 69.1 | 71.3 | 66.9 | met |
| RMS tracking error (mV) | at most 50 | 66.7 | 57.3 | 78.4 | not met |
| Offset after calibration, 8 mismatch samples (mV) | at most 1.5 | 0.30 | 0.39 | 0.68 | not met, one fast sample stops early |
| Offset before trim, 8 mismatch samples (mV) | printed | 1.77 | 2.04 | 1.96 | stretch |
| Calibration time (4 MHz cycles) | at most 64 | 26 | 26 | 26 | met |
| Input noise at 1 MHz (nV/rtHz, .noise estimate) | at most 25 | 9.8 | 9.2 | 10.5 | met |
| Phase margin, worst of 27 cases (deg) | at least 50 | 61.2 | 59.6 | 63.5 | met |
| Quiescent current (mA) | at most 3 | 2.42 | | | met |
| Switcher share of load power, nominal (%) | at least 50 | 95.4 | 94.7 | 95.6 | met |
| Efficiency into 10 ohm (%) | at least 50 | 66.7 | stopped | 66.1 | stretch |
| Tracking error, 2 MHz envelope (mV) | at most 50 | 67.1 | 57.5 | 79.0 | stretch |
| Calibration logic bench cases, failures, unknown outputs | 200, 0, 0 | 261, 0, 0 | | | met |
| Logic routing violations, slack slow and fast (ns) | 0, 0, 0 | 0, 0.923, 0.099 | | | met |

The offset rows give the worst sample at each corner. The switching frequency is 23.5 to 25.5 MHz over the corners, the trim code lands at 31 or 32 in the nominal envelope runs, and calibration ends after 26 clock cycles. One slow-corner envelope run took 13.6 minutes of one core, against the 3-minute budget of the plan.

The power devices' gates are overstressed. In each dead time the NMOS body diode pulls sw down to about -1.3 V while the PMOS gate sits at vdd, so the PMOS sees up to 4.6 V from gate to drain at the typical corner and 5.0 V at the fast one, against the 3.3 V rating of the hv gate. This lasts for the two dead times of each cycle, about 1.5 ns in 40 ns. At the fast corner the gates also see 3.6 V from gate to source while the switch is on, for the whole on time. The envelope bench prints the four peak gate voltages at every corner.

Three planted faults in `tests/faults/` check that the sign-off run catches a slip of a designer: the output divider's speed-up capacitor returned to vss (phase margin), a halved diode in the class-AB bias (quiescent current) and an inverted decision in the search (logic bench). The sign-off run above caught all three. The block benches that answer the design review's open questions are summarised in `doc/block_benches.md`, and each design failure met so far has a note in `doc/notes/`.

What is not built yet is listed, with its reason, in `signoff/pending`: the averaged Verilog-A model and its comparison, the drawn and extracted op-amp and trim DAC, the efficiency sweep, the layout fault and the circuit fault that moves a figure of the model.

## Using it

You need the IHP SG13G2 kit under `$PDK_ROOT`, xschem, ngspice with d_cosim and Icarus Verilog, the OpenROAD flow scripts under `$FLOW_HOME`, and the `signoff` command. `signoff` is the project's sign-off tool. Only a run whose last line reads SIGNOFF PASS is signed off, and SIGNOFF OPEN means that every failing item is on the pending list in `signoff/pending`.

```
make tb-typ     # whole circuit at the typical corner, prints efficiency and tracking error
make test       # the project's own tests, then signoff run on each configuration in signoff/
```

Other targets:

| Target | What it does |
|---|---|
| `make` | netlists every leaf schematic and compiles the calibration logic |
| `make corners CORNER=slow SEED=1` | the envelope bench at one corner with one mismatch sample |
| `make sim BENCH=NAME CORNER=typ` | any bench of `benches/` or `benches/blocks/` at one corner, in `build/runs/` |
| `make blocks CORNER=typ` | every block bench at one corner |
| `make logic-bench` | the calibration logic's self-checking Icarus bench |
| `make flow` | the calibration logic through the kit's OpenROAD flow, with its slack at the slow and fast corners |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | battery rail, 3.0 to 3.6 V |
| vdig | supply | 1.2 V core supply of the calibration logic |
| iref | input | 10 uA bias reference, sourced into the pin |
| clk | input | 4 MHz calibration clock at vdig level |
| rst_n | input | low holds the logic in reset for at least two clock cycles, its rising edge starts calibration |
| en_sw | input | allows the switcher and selects the tracking bias; a rise after calibration starts a second search at that bias |
| env | input | envelope, the wanted output (0.7 to 2.2 V) |
| vout | output | PA supply, 0.7 to 2.2 V, with 5 pF on chip |
| sw | output | switch node to the external inductor |
| done | output | calibration finished |

The inductor (1 uH in series with 1.571 ohm, a Q of 40 at 10 MHz) connects sw to vout outside the chip.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | the analog leaf cells as xschem schematics |
| `spice/` | the hand-written top level, `cavity_tracker_core` and `cavity_tracker` |
| `rtl/` | the calibration logic `cal_sar` |
| `benches/` | the row benches, `blocks/` the block benches, `measure/` the figure scripts they share, `logic/` the logic bench |
| `flow/` | the OpenROAD flow configuration of the logic |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `doc/` | the review findings and one note for each design failure met |
| `tests/` | the project's own tests of its measurements |
