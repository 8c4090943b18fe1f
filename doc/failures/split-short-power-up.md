# Split switch: the LSB short left the group unequal after power-up

The first code after power-up at ss_cold was 8 to 10 LSB from the settled code in both modes. While rst_n is low the samplers are open and split is low, so the join is closed and the top plates and the LSB group float together. A supply ramp of 1.07 us from 0 V left the LSB plates at 1.38 V and 0.97 V when rst_n rose. At the first track the join opens and the short, then a lone nfet_01v8_lvt of 3/0.15 with its gate at 1.5 V, had to equalise the two plates at a common mode of about 1.1 V, where it hardly conducts. 2 ns before the first hold edge the plates were still at 1.267 V and 0.954 V, 313 mV apart, and the 64 units carried that difference onto the sampled node. From the second conversion on the group starts near the 0.6 V input common mode, where the nfet works, so every other bench passed. The benches that start from a discharged bus set the LSB plates to 0 V by .ic, and the others start from an operating point with the supplies up.

The bench power_up ramps vdd, VREF and the bias together from 0 V with no initial condition and releases rst_n 400 ns after the ramp. The first code of +0.45 V against the third, at ss_cold, on the circuit of commit 1208fec (`signoff sim` of the power_up bench, the LSB plates above from a copy of the deck that also saves them):

| Mode | Ramp | First code | Third code | Error |
|---|---|---|---|---|
| 0 | 1.07 us | 703 | 695 | 8 LSB |
| 0 | 20 us | 704 | 695 | 9 LSB |
| 1 | 1.07 us | 685 | 695 | 10 LSB |

A DC sweep of the short's resistance against common mode at ss_cold, 1.5 V, gave 0.3 to 1 kOhm up to 0.55 V for the nfet alone, 196 kOhm at 0.85 V and 8e8 ohm at 1.2 V. The LSB group is about 0.7 pF a side, so above about 0.8 V the short can't equalise it within the track.

Fix: a pfet_01v8_lvt of 1/0.35, gated by short_b, beside the nfet. The pair is at most 24 kOhm (at 0.85 V) at any common mode from vss to VDD at ss_cold, under 10 ns into the LSB group. A low-threshold pmos of 2 or 3 um gave 13 and 9.7 kOhm, and a pfet_01v8 of 3/0.15 gave 103 kOhm, so the smallest low-threshold device was taken. With it both LSB plates stand at 1.194 V 2 ns before the first hold edge in the same case, and the rows power_up_first_code and power_up_first_code_mode1 give 0 LSB at every corner with both ramps (`make signoff` on commit 4de58da).

The pmos moved the other figures of the split switch little (the same make signoff against the clean-clone CI run of commit a55a133):

| Row | Before | After |
|---|---|---|
| split_stress | 1.065 to 1.106 | 1.065 to 1.106 |
| split_stress_mode1 | 1.064 to 1.106 | 1.064 to 1.106 |
| top_plate_parasitic | 148.9 to 153.6 fF | 148.9 to 153.6 fF |
| split_hold_order | 8.41 to 18.17 ns | 8.64 to 18.39 ns |
| split_join_order | 7.65 to 16.63 ns | 7.42 to 16.41 ns |
| split_track_order | 8.04 to 16.70 ns | 7.62 to 15.71 ns |
| split_track_lead | 46.48 to 65.84 ns | 46.47 to 65.83 ns |
| split_join_time | 18.26 to 39.86 ns | 18.27 to 39.87 ns |

top_plate_parasitic comes from the sampler bench, which has no split switch, so it can't move.
