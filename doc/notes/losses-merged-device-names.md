# Merged op-amp devices lose their schematic names

The loss figures read the currents of the op-amp's output and supply devices by their schematic names (M7, M8, M2 and so on). scripts/merge_fingers.tcl names each merged device of the extracted op-amp Xf0, Xf1 and so on, in the order of the extraction, so M7 becomes Xf7 and M8 becomes Xf2 in the present layout. The sign-off run keeps the names of the netlist that it is given. An envelope run with the extracted op-amp then finds none of the op-amp's vectors and stops with an error, and a save list with both sets of names does not help, because ngspice warns on reading the empty set and sign-off voids a run on that warning.

The merge now names each merged device after the schematic device with the same drain and source nets (in either order), gate, bulk, model and length, and keeps Xf names only where no single schematic device matches, which leaves the dummies (Xf8 and Xf16 of the op-amp, Xf0 of the trim DAC). A named device is written in the schematic's drain and source order, so a current read from it has the schematic's sign. The quiescent and loop benches at typ printed the same figures on the renamed netlists as on the Xf ones.
