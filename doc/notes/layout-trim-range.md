# Trim range short of 20 mV at the slow corner

The trim_range bench, which holds only the op-amp and the trim DAC, gives 18.97 mV down and 19.05 mV up at the slow corner at quiescent bias, against the specification's plus or minus 20 mV. The schematic (`make sim BENCH=trim_range CORNER=slow`) and the extracted layout (`signoff run signoff/opamp_core.toml --only spec`) give the same figures, because the wiring adds capacitance only. At tracking bias the slow corner gives 28.2 and 28.2 mV, and the typical and fast corners meet the row at both bias levels. The range is the DAC's full-scale current over the input pair's gm, so the fix lies in the DAC's sizing rather than in the layout, and it was not made here.

The trim DAC's reference diode was then cut from nine unit fingers to eight, which raises every cell current by 12.5% at both bias levels. trim_dac_steps at slow now gives -21.5 to +20.9 mV at the quiescent bias and -31.2 to +30.2 mV at the tracking bias (schematic), and the narrowest case over the crossings is 20.1 mV at ff, 3.6 V and -20 C (block bench record over corners and crossings).
