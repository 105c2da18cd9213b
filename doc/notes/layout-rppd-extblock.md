# rppd not recognised without EXTBlock

The first extraction of the drawn op-amp (`signoff extract signoff/opamp_core.toml opamp`) found none of the three rppd resistors, so the Miller and calibration-load branches were open. Magic writes the rppd body (PolyRes and SalBlock) but leaves EXTBlock (111/0) out of its GDS, and the kit's deck does not take poly without EXTBlock as a resistor. The layout script now adds one EXTBlock box to the top cell's structure after Magic has written the file, over each resistor's poly grown by 0.18 um, and all three resistors match.
