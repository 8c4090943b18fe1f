# Array: top-plate parasitic above its row

The converter's top_plate_parasitic row holds the sampler and array wiring of
one top plate to 81 fF. The drawn array alone puts 151 fF on top and 13.5 fF on
top_lsb (sizing/wiring.toml, from the extraction of the layout of commit cd9a689),
and the sampler bench reads 153 fF at ss_cold on it. About 0.14 fF a unit, 143 fF
in all, is the edge of each MIM top plate to the substrate as Magic extracts
it. A lone unit placed by the kit's own generator and extracted the same way
shows 0.17 fF, so no routing of the array gets much below about 145 fF.

Three layouts were extracted on the way:

| Layout | top (fF) | Weights |
|---|---|---|
| met2 bit tracks in the gaps, no shield | 105 | bit 6 +0.31 LSB, bit 9 -0.20 LSB |
| met1 tracks under a met2 vss sheet | 186 | within 0.01 LSB for bits 9 to 6 |
| sheet held 0.6 um clear of the straps, straps necked to 0.6 um across the gaps, the top spine bridged over the ring row | 151 | worst 0.037 LSB (bit 5) |

The row is therefore out of reach on the drawn array and stays on the pending
list with its best figure. The budget that the row was carved from still
holds: the sizing program, reading the extracted array, puts the whole
top-plate parasitic at 196 fF a side (inside the 0.2 pF of the plan), and the
64-unit split group still spans 40.9 mV beyond +-1.2 V at ff_hot, against 19.8
mV of comparator offset at three sigma.
