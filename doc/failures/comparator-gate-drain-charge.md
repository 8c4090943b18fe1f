# Preamplifier pair moved charge onto the top plates

An operating point of preamp and bias at tt with a full-scale input (inp 1.2 V, inn 0 V) against the balanced state showed the pair's drains swinging by +0.135 V and -0.619 V. With 13.0 fF of gate-drain overlap a side that moves 9.7 fC of differential charge onto the top plates between sampling and the end of the search, about 3.4 mV (1.45 LSB) at the tt array capacitance, with the sign of the input. Two dummy fingers a side (nfet_01v8_lvt, 13 x 0.5 um, source and drain on the opposite output) now copy the overlap, and the same operating points give a differential residue of 0.03 fC. The cost is about 15 fF more on each input and 34 fF on each output.
