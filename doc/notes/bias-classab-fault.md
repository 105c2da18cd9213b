# Lower class-AB current hides the bias-diode fault

The averaged model's design sweep found that a class-AB current of 0.6 times today's at both bias levels would raise the efficiency by about 1.1 points at every corner. The bias cell's class-AB sink (XM3) was drawn at 4.8 um against 8 um and run at typ: the envelope bench gave 68.86% against 68.28% on the schematics, both before the efficiency figure took out the inductor's energy gain, and the loop bench kept at least 58.7 degrees of phase margin at typ, slow and fast.
With the halved bias diode of the op-amp's fault, the quiescent current at typ then came to 2.65 mA, under the specification's 3 mA, so the quiescent row would no longer catch that slip. The change was taken back. A lower class-AB current needs a fault that the smaller standing current still exposes, and the fault is not to be made larger to keep it caught.
