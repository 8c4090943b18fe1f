# Controller flow: split held to the decision window

The first run of the flow (`make flow` before commit 4ff21b5) ended with the warning RSZ-0064 "Unable to repair all hold checks within margin" in clock tree synthesis and global routing. Its final report at the fast corner showed the path from the falling-edge register split_early to the output split through ten dlygate4sd3_1 delay cells, 3.4 ns in all. The first SDC held split, like dp, dn and sample, to stay still for the 20 ns after the falling edge in which the latch decides. split rises on that falling edge by design in the last cycle, so the check could be met only by a 20 ns chain of delay cells that would move the join's opening and eat into the 20 ns lead of the LSB short.

The SDC now keeps the quiet window for dp, dn and sample only. split's rise is held to reach the split switch 40 ns before the next rising edge, and its fall at the hold edge is held like sample. The next run inserted no delay cells, and its worst hold slack is 0.199 ns at the fast corner, on a register's own feedback.

Note that split rises at the start of the bit 0 decision, not once bit 0 is held in the SR latch. From split's edge at the switch, the join opens after 12.8 ns at ss_cold and 6.5 ns at ff_hot (split_join_off_ns of the split switch bench, schematic, commit 4ff21b5), and split_early reaches the pin 4.7 ns after the falling edge at the flow's slow corner. The comparator takes 9.33 ns to resolve 1.2 mV at ss_cold, so a smaller bit 0 residue is still being resolved when the join opens. The join's gates swing in opposite directions on equal sides, so its charge is meant to stay common mode. No bench here resolves a bit 0 residue below 1.2 mV while the join opens, so that case was not run.
