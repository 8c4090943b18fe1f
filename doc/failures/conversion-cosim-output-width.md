# Conversion: controller outputs scrambled by the new split bit

Adding `split` made the output vector of the cosimulation wrapper 33 bits wide. The next conversion run at tt gave codes 704, 0, 0, 0, 575 for inputs from -1.05 V upwards. A probe of the bench showed two faults. The sample line rose only while done was high, because the ngspice Verilator shim reads each output bit as `1 << i` on a 32-bit integer, so bit 32 wraps onto bit 0 (done). The split line carried dp9 and each dp bit the next one down, because the split bit was missing from the input list of the dac_bridge to the core.

The wrapper now leaves out dn, so its output vector is 23 bits, the conversion bench makes each dn bit from its dp bit with a kit inverter (as the synthesised controller does), and the bridge lists the split bit. The next run at tt gave the eleven codes of the first landing (90, 210, 330, 450, 573, 693, 813, 933, 633, 989, 34).
