# Power bench: kit-cell controller misconverted at a coarse step

The first power bench ran with a 1 ns step and read code 640 for +0.3 V, where the conversion bench gives 633 at tt. A gate-level Icarus run of the synthesised netlist against the RTL over 400 random decisions found no difference, and the same deck with a 0.1 ns step walked the register to 633 and captured 633. At 0.5 ns the code was 620 and at 1 ns with a stronger clock buffer 629, so the late decisions and their capture depend on the step, not on the logic. The deck now runs at 0.25 ns, which gives 633 and 36.1 uW (power bench, tt, schematic, about 5 minutes), and the row power_code holds the code to within 3 LSB of 633.
The conversion bench is not affected in the same way: the first conversion of +0.3 V after reset walks to 633 at a 0.1 ns step as at its own 2 ns step.
