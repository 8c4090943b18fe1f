# Guard well on its own source did not help

Tying the p-well of xguard_n to guard removes its vdd to boot_bottom and guard to boot_bottom pairs, and moving the hold input of the NAND to the vss end of its stack keeps hold edges off guard. The worst pair then moved to the main switch, where the gate rose 1.53 V above the top plate on a tracking edge at ss_hot, and the stress ratio there went from 1.013 to 1.018 (sampler bench, ss_hot, schematic). The tt, ss_cold and ff_hot ratios moved by less than 0.001, so the change was not kept.
