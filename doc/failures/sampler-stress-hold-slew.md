# Slower hold edges left the tracking-edge dips

Halving xhold_p (w 0.42 um) and lengthening xhold_n (l 0.3 um) slowed both edges of hold, which cut the hold-edge bump on start from 25 mV to 18 mV above VDD at 0 V input. The stress ratio fell only from 1.014 to 1.010 (sampler bench, ss_cold, schematic). On the tracking edge guard, the gate and boot_bottom still dipped 7 to 13 mV below vss, because the charge that the falling hold couples into the floating latch drains through xbottom_n far more slowly than either edge. A node held at vss that dips at all puts the device from it to vdd above VDD, so the fix lowers the supply of the boosted domain instead, with the rail described in circuit/sampler.spice.
