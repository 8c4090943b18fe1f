# Conversion: one mismatch sample loses its gain above -0.45 V

The conversion bench with five fixed-seed mismatch samples at tt, on the re-sized arrays and the extracted comparator core (commit 5b1c458), gave code errors of 1.143, 55.143, 0.571, 0.571 and 0.714 LSB. Sample 2 converts -1.05 and -0.75 V within 4 codes of the nominal run, but from -0.45 V upwards its codes fall short by 27 to 318 codes (664 for +1.05 V, where the nominal run gives 952), so its fitted gain is 281 codes/V against 419. The split switch figures of that sample are those of the others (stress 1.212), so the split phase acts as in every other run.

The cause has not been found. The same five seeds with the schematic of the re-sized comparator (`--schematic`, same commit) all stayed within 0.714 LSB, although that netlist draws its mismatch over other devices, so its sample 2 is not the same draw. The same five seeds on the first-landing arrays with the schematic comparator (commit 72a8ccd) all stayed within 1.571 LSB. A missing code gain that grows with the input fits a comparator that keeps an earlier decision, as the extracted core does at ss_cold and ss_hot after a large opposite decision (comparator-extracted-recovery.md), but no waveform of sample 2 has been read to show it. The row dc_codes_mismatch stands in signoff/pending until it is.
