# Split switch layout: phase delays longer than the schematic

On its extraction every phase of the split switch is 40 to 50% slower than on
the schematic (split_alone bench, join_full_ns 23.9 ns against 16.9 ns at tt,
39.8 ns at ss_cold). Runs with groups of extracted capacitors removed put
about 3.3 ns on the slow delay nodes, 2.8 ns on early and late, 2 ns on the
gate lines and 1.1 ns on early_b and late_b, so no single wire is to blame.

Moving the slow nodes beside quiet tracks, turning the resistors so that
their slow ends face the spines and a vdd shield in the middle channel moved
the coupling onto quiet nets but left the total load and the delay as they
were. Every split switch row still holds with margin (split_join_time 39.9 ns
against 60 ns at ss_cold in the converter's split_switch bench), so the
delays are kept.
