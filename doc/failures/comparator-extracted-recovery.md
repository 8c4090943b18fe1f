# Extracted comparator misses the second decision at the slow corners

With the preamplifier re-sized for its input charge (2 uA tail, 2.75 um fingers, 0.78/1.5 um loads, 4 x 4 um output MIMs, a 30 x 30 um bias filter), the drawn core passes DRC and LVS and decides at tt (2.4 ns) and ff_hot (1.7 ns) on the extracted netlist, but the comparator bench gives the wrong sign for +1.2 mV after the 100 mV opposite decision at ss_cold and ss_hot (decision_ok 0, delay_ns 1000). The schematic decides at ss_cold in 1.16 ns.

The cause is the preamplifier's recovery from the steered state. At ss_cold the output difference is -262 mV before the input step at 180 ns. On the schematic it is -71 mV at 200 ns and +2.95 mV at 240 ns, so even there only about three quarters of the 4.1 mV that the gain of 3.3 promises is present when the latch fires at 251 ns. The extracted outputs carry about 40 fF of wiring each (outp 39.6 fF, outn 37.4 fF, of which 18 fF to vss), against the 35 to 40 fF of each output MIM, because they run from the input pair up to the latch pair, the loads and the MIMs across every latch channel. The extracted difference is then -138 mV at 200 ns and -12 mV at 240 ns, and the latch keeps the old sign.

Two drawing changes were tried at ss_cold. Moving the output spines next to the core cut the output wiring from 48.6 fF to 39.6 fF, and the decision still failed. Giving each output one spine, with full-width gate tracks in the quad channel, cut outp to 41.2 fF (outn 36.5 fF) from 48.6 fF but broke the mirror symmetry, and the decision then failed at tt as well, so that change was dropped. Read from the two samples above, the recovery time constant is about 10 ns on the schematic and about 18 ns extracted. The fix belongs to the preamplifier's sizing (tail current, output capacitance or an output reset during the latch reset), with the output wiring of the drawn core as its load. With the earlier sizes (10 uA tail, 13 um fingers, 1 x 1 um MIMs) the same floor plan decided at every corner (1.9 ns at tt, 5.4 ns at ss_cold, 4.0 ns at ss_hot, 1.4 ns at ff_hot).
