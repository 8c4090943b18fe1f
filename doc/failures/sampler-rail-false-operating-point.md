# Sampler: false operating point of the boost rail at ff_hot

The conversion bench at ff_hot (drawn comparator, schematic of every other block, commit f09d919) converted every input to a code 100 to 300 LSB off the line (dc_codes 239.9 LSB), while tt and ss_cold passed. The P sampler never tracked: its pin stayed at the source voltage and top_p at 0 V through every tracking phase, so each code was decided on the N side alone.

The initial transient solution had put the P sampler's boost rail at -138.7 V, with the internal nodes of xrail_drop at +2.26 V and -139.1 V, boot_top at -3.16 V and the gate at -1.85 V; the N sampler's rail was at 1.845 V. The body of res_xhigh_po is a behavioural resistor whose value grows with the voltage across it, so at a hundred volts its current hardly changes with voltage, and ngspice settled there. The transient kept that state for the whole run.

The rail divider and the split switch's two RC delays now use res_high_po_0p35 with the same resistance (21 and 739 um for the divider, 132 um for each delay), whose body model is a plain resistor. The same ff_hot run then starts with the rail at 1.845 V and top_p following its pin in every tracking phase (conversion bench at ff_hot, commit of this note).
