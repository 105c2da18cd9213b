# Drawn op-amp and trim DAC

The op-amp (with its 1/100 replica) and the trim DAC are drawn by one Magic Tcl script, `scripts/opamp_layout.tcl`, from the kit's own device generators. The script reads each cell's device list from its netlist at run time and places every device by a floorplan table keyed by device name, so a new size or a new switch in `cells/opamp.sch` or `cells/trim_dac.sch` needs no new drawing code. Both cells are drawn from scratch on every run and nothing that the script writes is committed.

## Running the script

Netlist the schematics first, then run Magic in batch from the project's root:

```
make netlist
magic -dnull -noconsole -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc scripts/opamp_layout.tcl
signoff extract signoff/opamp_core.toml opamp trim_dac
```

The script reads `build/netlist/opamp.spice` and `build/netlist/trim_dac.spice` and writes `build/layout/opamp.gds`, `build/layout/trim_dac.gds` and their `.mag` files, with one `.mag` for each kind of unit device. It prints each row as it draws it. Three environment variables change its defaults:

| Variable | Default | Meaning |
|---|---|---|
| `LAYOUT_NETLIST` | `build/netlist` | folder that holds `CELL.spice` |
| `LAYOUT_OUT` | `build/layout` | folder for the GDS and `.mag` files |
| `LAYOUT_CELLS` | `opamp trim_dac` | cells to draw |

A device of a model that the script cannot draw, a device that no row takes, or a missing netlist stops the run with an error. Ideal elements in a netlist (the op-amp's estimated wire loads) are reported and left out.

## Floorplan

Each cell is a stack of rows with a routing channel on its left. A row holds units of one model and one body net. A unit is one generator instance of `nf` fingers, and a device may be split into several units, which LVS merges back. Each MOS row sits in its own guard ring (p+ to vss for NMOS, n+ in one well to vdd for PMOS), and above the ring runs one horizontal Metal3 track for every net of the row. Every source and drain column rises on a Metal2 strap to its net's track, and every gate strap is carried to a via beside its unit and rises the same way. Nets that leave a row, and every port, run on vertical Metal4 trunks in the channel, where the port labels sit. The supplies and `out` run on 2 um tracks and 4 um trunks, and the other nets on 0.38 um. A p+ tap under the channel ties the substrate to the vss trunk, because the trim DAC holds no NMOS of its own.

Rows of the op-amp, bottom first:

| Row | Devices | Arrangement |
|---|---|---|
| output_n | M8, replica M10 | M8 in two finger blocks with M10 between them |
| nmos | bias, switches, M21 | general rows, tallest units first |
| cascode | M28, M29 | one finger to a unit, interdigitated |
| mirror | M5, M6 | one finger to a unit, interdigitated, a dummy at each end |
| input | M3, M4 | common-centroid quad over two rows |
| tail | M2, M32 | one finger to a unit, interdigitated, a dummy at each end |
| pmos | bias, switches, boost fingers | general rows |
| output_p | M7, replica M9 | M7 in finger blocks with M9 in the middle |
| rppd, cap_cmim | Miller and calibration-load parts | general rows |

The trim DAC is the common-centroid array of unit current sources with its 14 switches in one general row above it.

A device that no entry names goes to the general rows of its own model. Units there are sorted by finger width, and a row is closed at 60 um. Fingers wider than 20 um are folded into more fingers of the same total width.

## Matching structures

- The input pair is a quad. M3 and M4 are each split into four units of 15 fingers, placed as A B B A in the lower row and B A A B in the upper one, so both devices share one centroid.
- The first-stage mirror (M5, M6), its cascodes (M28, M29) and the tail sources (M2, M32) are drawn one finger to a unit. The order is built for the first half by spreading each device evenly, then mirrored for the second half, which gives A B A B ... B A B A. The mirror and the tail have a dummy at each end, with drain, gate and source on the row's rail.
- The replica fingers sit among the output fingers. M9 is placed between the finger blocks of M7 in the middle of the PMOS output row, and M10 likewise in the NMOS row, so the 1/100 ratio holds across each array.
- The DAC's unit sources (every device with M1's length and 1 um fingers, which takes in the tracking-bias cells M20 to M25) form a common-centroid array of 15 rows by 15 columns. Each device takes positions in pairs that mirror through the centre, the single-unit LSB takes the centre, and the spare positions, which end up farthest out, hold dummies. A dummy closes each row at both ends.

## Traps of the kit

Magic leaves EXTBlock (111/0) out of its GDS around rppd, and the kit's deck then sees no resistor. The script writes one EXTBlock box over each resistor into the top cell's structure after Magic has written the file. Resistors are drawn with `bar 0` and MIM capacitors without a guard ring, so they stay `rppd` and `cap_cmim`. Guard-ring diffusion is drawn 0.36 um wide, because a minimum ring gives a ThickGateOx stripe narrower than 0.86 um.

## Results

The figures below are from `signoff run signoff/opamp_core.toml --only drawn,spec,faults`, on the netlists that `make netlist` gave from the schematics at the time of the run, with the op-amp's three estimated wire loads (C2, C3, C4) taken out and the copy given as `-D netlist=FOLDER`. LVS refuses ideal elements, so the run as configured fails on the op-amp until those loads leave its schematic. Antenna and density rules were not run, and electromigration is not checked by any tool here.

| Cell | Size (um) | Area (um2) | Devices matched | Ports matched | DRC errors | Wiring capacitance (fF) |
|---|---|---|---|---|---|---|
| opamp | 118.9 x 392.9 | 46703 | 42 | 17 | 0 | 2737 |
| trim_dac | 136.1 x 229.2 | 31194 | 27 | 19 | 0 | 2100 |

The wiring capacitance of the nets that the schematic loaded with an estimate is much larger than the estimate. The values below add up every extracted capacitor on the net, to ground and to other nets.

| Net | Extracted (fF) | Estimate in the schematic (fF) |
|---|---|---|
| trim_n | 558 | 20 |
| gate_p | 190 | 30 |
| out | 340 | 50 |
| trim_p | 510 | none |
| tail | 648 | none |

The trim range row (trim_range bench, op-amp and trim DAC alone, the smaller of the two bias levels) gives these figures on the extracted netlists:

| Corner | Code 0 from the DAC's zero (mV) | Code 63 from the DAC's zero (mV) | Limit (mV) |
|---|---|---|---|
| typ | 20.55 | 20.58 | at least 20 |
| slow | 18.99 | 19.03 | at least 20 |
| fast | 22.61 | 22.63 | at least 20 |

The slow corner misses the row at quiescent bias and gives 28.2 and 28.2 mV at tracking bias. The schematic gives the same figures, so the miss lies in the DAC's sizing.

The planted layout fault `tests/faults/layout_open_gate.patch` draws the gate via only for units of more than one finger, which leaves the mirror's gates open. The same run caught it by LVS.

## Picture

![Drawn op-amp and trim DAC](plots/layout.png)

The picture shows the op-amp (left) and the trim DAC (right). `make plots` draws it with `klayout -zz -r scripts/layout_picture.py` from the GDS files that `make opamp-layout` writes, with the kit's layer colours.
