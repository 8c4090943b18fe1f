# Guard device exceeds VDD at 1.5 V

The guard NMOS (xguard_n, gate on vdd) keeps VDD plus the input off the discharge device, but its own source can rise only to VDD less a threshold. In the sampler bench at ss_cold (schematic) it sees 1.70 V from drain to source on the hold edge at 1.2 V input, against a VDD of 1.5 V. At ss_hot the worst pair is 1.68 V, and at tt and ff_hot short edge glitches reach 1.84 V and 1.93 V. An extra NMOS that held the guard node at the input while tracking made xguard_n conduct and collapsed the boost (Ron 12.8 kOhm at 1.0 V, ss_cold), so it was removed. This case is still open.
