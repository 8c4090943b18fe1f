# Sampler pedestal moved with the time step

The first sampler bench (tt, schematic) gave a pedestal of -10.8 mV at 1.2 V input with a 0.2 ns step, -6.6 mV at 0.05 ns and -7.76 mV at 0.01 ns and below. The switch opens in about 100 ps, and at the default tolerances ngspice stepped across that edge too coarsely to split the channel charge correctly. The bench now sets reltol=1e-4 and trtol=1 before its transient, which gives -7.76 mV at a 0.2 ns step in a tenth of the run time of a 0.02 ns step.
