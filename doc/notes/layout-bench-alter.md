# Code bits not set in the trim range bench

The first trim_range run at the typical corner printed a range of 10.4 mV each way and the log held "no such device or model name vcbitb". The deck built the bit sources' names from a loop variable (`alter vc$&bit`), which ngspice does not expand inside an instance name, so the bits kept their old levels. The six bits are now set by name, the log is free of errors, and the schematic gives 20.5 and 20.6 mV at typical.
