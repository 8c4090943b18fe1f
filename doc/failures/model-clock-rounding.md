# Model: the harness clock drifted against the sine

The first 4096-point sine through the model at nominal parameters gave 36.8 dB with no harmonic above -80 dBc, and the spectrum had skirts of -42 dBc on the bins next to the signal. The harness toggled the clock every `#(0.5 * PERIOD)`, which the 1 ps time precision rounds to 83.333 ns, so twelve periods took 1999.992 ns instead of 2000 ns and the sample instants slid 33 ns against the sine over the record.

The harness now times every clock edge from zero. The same record then gave 61.0 dB without noise.
