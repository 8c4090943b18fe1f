# Kick lost against a strong pull holder

The first floating-latch cut drove pull from hold through a 3 x 3 um kick capacitor and kept xpull_on_n at w 0.5, l 0.15 um. On the holds at 1.22 V and 0.9 V the kick lifted pull by only 0.4 to 0.5 V, the latch did not flip, and the bottom plate was pulled to vss with the switch still closed (sampler bench, ss_cold, schematic). The pedestal at 0.9 V and 0.3 V was -68 mV and the stress ratio was 1.53. The fix is a long-channel xpull_on_n (l 0.5 um), so the kick wins while the gate is still high.
