# Split switch: delay chain nodes swung past the rails

Once the join stress was measured, the largest pair of the split switch was in its delay chain, not in the switches. The four inverters were 0.42/4 um devices, and each chain node was loaded by little more than the next long-channel gate, while the driving device dumped its own channel charge onto it at every edge. In the conversion bench at tt (schematic) early_b swung from -0.58 V to 2.27 V, early from -0.30 V to 1.96 V and late from -0.35 V to 2.04 V, which gave 2.38 V across early_b and vdd.

Each delay is now a res_xhigh_po_0p35 of l = 18 um (about 130 kOhm) into a 6 x 6 um MIM capacitor (about 76 fF), read by a short-channel inverter, and the chain inverters are bin-minimum devices. The chain nodes stay within the rails, and the split switch bench gives a non-overlap of 7.6 ns at tt, 12.4 ns at ss_cold and 5.4 ns at ff_hot, with the join fully on 16.5 ns (tt), 27.2 ns (ss_cold) and 11.9 ns (ff_hot) after the hold edge, where the long-channel chain needed up to 56 ns.
