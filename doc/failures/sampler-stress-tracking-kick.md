# Kick alone did not start the boost at tt

Starting the boost by the falling kick alone, with xpull_start_n removed, worked at ss_cold but not at tt. The guard path still held the gate near vss while pull was low, so the gate reached only 0.13 V and xpull_off_p pulled pull back to boot_top (sampler bench, tt, schematic). The boost fell to 0.57 V and ron_max_ohm rose to 10.7 kOhm. The fix restores xpull_start_n, now gated by a node (start) whose pull-down returns to boot_bottom, so that start is never more than VDD below pull and the device is off on the hold edge.
