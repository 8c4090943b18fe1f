# Guard device exceeds VDD at 1.5 V

The guard NMOS (xguard_n, gate on vdd) keeps VDD plus the input off the discharge device, but its own source can rise only to VDD less a threshold. In the sampler bench at ss_cold (schematic) it saw 1.70 V from drain to source on the hold edge at 1.2 V input, against a VDD of 1.5 V, and an extra NMOS that held the guard node at the input collapsed the boost (Ron 12.8 kOhm at 1.0 V, ss_cold). The fix replaces the guard path by a floating latch that takes the gate down to the bottom plate before any device of the vdd domain conducts, and drives the guard source from a NAND that sits at VDD while tracking. xguard_n now sees at most 0.98 V from drain to source at tt, 1.02 V at ss_cold, 1.01 V at ss_hot and 1.39 V at ff_hot. The remaining edge glitches are in "Edge glitches keep the stress ratio above 1".
