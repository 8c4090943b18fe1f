# Early bottom-plate switch bent the pedestal

Pinning the bootstrap bottom plate to vss together with the gate discharge pulls the input down through xinput_n while the main switch is still on. In the sampler bench (tt, schematic) the pedestal gain rose from -0.087% to -0.42%, with a 3 mV bend between 0 and 0.3 V input. The bottom plate is therefore pinned two inverter delays after the discharge starts. The floating latch now takes the gate to the bottom plate first, so the gate and boot_top stay within VDD on the hold edge. The largest gate to boot_top voltage left (1.503 V at ss_cold, sampler bench, schematic) is a tracking-edge dip, listed in "Edge glitches keep the stress ratio above 1".
