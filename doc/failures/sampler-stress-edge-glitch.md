# Edge glitches keep the stress ratio above 1

In the floating-latch sampler every terminal pair stays within VDD in steady state, but several pairs sit at exactly VDD while holding or tracking (boot_top to boot_bottom, pull to boot_bottom, start and guard to boot_bottom, vdd to guard and to boot_bottom). The edges of hold couple a few tens of millivolts across them: start and guard bump above VDD on the hold edge, and guard, start, the gate and boot_bottom dip below vss on the tracking edge. With a plain inverter on start the worst pairs reached 1.032 at tt and 1.038 at ss_cold (sampler bench, schematic). A NOR for start, a slow kick_b rise and 2 x 2 um damping capacitors on start and guard bring the ratio to 1.012 at tt, 1.014 at ss_cold, 1.013 at ss_hot and 1.011 at ff_hot, with start to boot_bottom worst at the first three corners and vdd to guard worst at ff_hot. This case is still open, and a fix needs margin on those pairs, for example a boost capacitor that charges to slightly below VDD.
