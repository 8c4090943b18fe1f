# Edge glitches keep the stress ratio above 1

In the floating-latch sampler several pairs of the boosted devices sit at exactly VDD while holding or tracking (boot_top to boot_bottom, pull to boot_bottom, start and guard to boot_bottom, vdd to guard). The edges of hold couple a few tens of millivolts across them, which gave 1.012 at tt, 1.014 at ss_cold, 1.013 at ss_hot and 1.011 at ff_hot (sampler bench, schematic). The fix supplies the charge device, the start NOR and the guard NAND from a rail about 3% below VDD, and the devices on the boosted nodes now see at most 0.985 of VDD at every corner (boost_stress_ratio, same bench). The bench was then widened to every terminal pair of every device in the sampler, and that figure is 1.12 to 1.15 of VDD (stress_ratio). Its worst pairs are edge overshoots of 130 to 220 mV, lasting tens of picoseconds, on the local logic (the start stack, the delay chain, kick) and on the sample line from the bench's kit buffer. This case is still open and listed.
