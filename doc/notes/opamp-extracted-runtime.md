# Extracted op-amp ten times slower to simulate

The offset bench at the fast corner with mismatch seed 2 took 5.5 minutes with the extracted op-amp and trim DAC, against 35 s with their schematics (one core each, with three other simulations running). The loop bench took 6.4 minutes at the fast corner, and a whole-circuit envelope run at typ about 30 minutes.

Magic writes every finger of a drawn transistor as a device of its own, so the op-amp's 42 transistors became 301 and the trim DAC's unit array became more than 200. Each is a full PSP instance, and the parasitic capacitors are not the cost.

`make opamp-pex` now runs scripts/merge_fingers.tcl on each extracted netlist. Fingers with the same gate, bulk, model, length, width and pair of diffusion nets become one device with their total width, ng set to their count and their junction areas and perimeters added (a flipped finger gives its source area to the drain side and the other way round). Every extracted capacitor and resistor is kept. The merged netlists (build/merged/) are what the sign-off configuration names for the drawn cells and what `make sim` takes for the row benches. A merged device draws its mismatch for its whole area, as the schematic's multi-finger device does; copies with `m` would share one draw of a single finger and overstate the mismatch.

The same offset sample then took 27 s, with offset_mv = 0.121 and offset_untrimmed_mv = 0.907 against 0.121 and 0.959 with the unmerged netlist. The untrimmed figures differ because the unmerged netlist draws mismatch finger by finger, a different sample of the same spread.
