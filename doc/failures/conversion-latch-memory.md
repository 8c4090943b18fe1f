# Conversion: latch repeated its previous decision

The first conversion run at tt (bench conversion, schematic) gave code_error_lsb = 4 LSB, with the codes at -0.45 V and +0.45 V off by 4 in opposite directions. The top plates and the preamplifier outputs, probed before each falling clock edge, showed that the latch repeated its previous decision whenever the preamplifier output was below about 11 mV (1.2 LSB at the input), so bits 1 and 0 came out wrong in the first three conversions. The latch outputs at that time drove the NAND SR latch directly, which loads the two regeneration nodes unequally once a decision is held. The latch was changed to drive the SR latch through one inverter on each side, and the next run at tt gave 2.571 LSB with every decision of the first three conversions matching the sign of its residue.
