# Start device held the switch closed at mid inputs

With xpull_start_n at w 1 um, the switch opened late on the holds at 0.6 V and 0.3 V input, 1.7 ns after sample fell (sampler bench, ss_cold, schematic). The pull-down of start returns to boot_bottom, so it has only VDD less the input as drive and start fell slowly, while xpull_start_n still conducted and took the kick away from pull. The latch then flipped only when the guard path fired. The fix is a narrower xpull_start_n (w 0.5 um) and a wider start pull-down (w 1 um), which open the switch within 0.55 to 0.73 ns of sample at ss_cold.
