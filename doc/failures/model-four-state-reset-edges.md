# Model: Icarus drew more noise than Verilator

A 64-point sine through the model with seed 3 gave 9 of 64 codes one apart between Icarus and Verilator, while the noiseless codes were equal. In Icarus, clk and sample start at x and fall to 0 at time zero, and x to 0 counts as a falling edge. The model then took a hold with two kT/C draws and a decision with one comparator draw that Verilator, whose signals start at 0, never saw, so every later draw was shifted.

The hold now needs a tracking step since the last hold, and the comparator draws noise only when sample is 0, which is also the only time the controller keeps a decision. The same record then gave the same 64 codes in both simulators.
