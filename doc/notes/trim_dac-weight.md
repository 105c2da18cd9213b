# Trim code weight changes with the bias level

The tail and the DAC cells step by exactly 3 times with like fingers, but `trim_dac_steps` at the fast corner gives 0.71 mV per code at the quiescent bias and 0.99 mV per code at the tracking bias (full scale +-22 and +-31 mV). At 2 times the step was 0.86 mV per code. The input pair runs in moderate inversion, so its gm grows about 2.1 times for 3 times the current and one cell current moves the input more. The range still covers +-20 mV at both levels at the fast and typical corners, and the search runs again at the tracking bias before the switcher starts, so no code is carried from one level to the other. The half step at the tracking bias is up to 0.49 mV, against the 0.32 mV in the offset budget, which leaves 0.9 mV with the comparator allowance against the 1.5 mV limit. The slow corner's quiescent range was -19.1 to +18.5 mV with these sizes, and it reached -21.5 to +20.9 mV once the reference diode was cut to eight unit fingers (see the note on the trim range at the slow corner).
