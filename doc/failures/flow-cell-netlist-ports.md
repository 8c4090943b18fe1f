# Controller kit-cell netlist: mode and share were not ports

After the controller gained mode and share[9:1], flow/cells_to_spice.py still wrote the subcircuit with the port list of the mode 0 controller, which it keeps by hand. The cells were all written, so the script ran clean, but mode was left an internal node of the subcircuit, floating at the latch's D pin, and share9 to share1 were internal nets that the power bench could not reach.

The script now writes the ports in the order of the architecture's port table (clk rst_n comp mode sample split dp[9:0] dn[9:0] share[9:1] code[9:0] done, then vdd vss) and stops when the synthesised netlist declares a port that the list lacks or the other way round. The power bench's instance of sar_ctrl must follow that order.
