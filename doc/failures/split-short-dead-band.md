# Split switch: the LSB short barely conducted at ss_hot

The front-end bench at ss_hot (CI run of commit 56c1bc8) gave an INL peak of 0.89 LSB at one level (-0.0625 V) while its neighbours stayed within 0.1 LSB, which cost that corner 0.5 dB (59.83 dB against 60.35 to 60.47 dB at the other corners). Both residue readings of that level carried the same extra 2 mV, so the error came with the sampled charge, not the DAC.

A run of the same bench with the LSB plates saved showed the two LSB plates 37.2 mV apart at the end of that level's track, where the short should have made them equal (0.002 to 3.2 mV at the neighbouring levels). The LSB plates float while tracking, so their common mode stays where the join left it, and for that level it was 0.85 V. The short was a minimum nfet_01v8_lvt (0.42/0.15) with its gate at 1.5 V, whose threshold with its source at 0.85 V leaves it barely on at ss_hot, so the plates did not equalise within the track. The 37 mV on the 64-unit group is about 2.3 mV on the top plates.

The short is now 3/0.15 um. The same bench at ss_hot gives 60.46 dB with an INL peak of 0.074 LSB.
