# Preamplifier: compacting the core for the pole rule

The preamplifier is now sized from the extraction of the drawn core. `python3 -m sizing.wiring` rebuilds the layout, runs `signoff extract signoff/comparator_core.toml comparator` and writes the capacitance of every extracted capacitor on outp, outn and the tail into sizing/wiring.toml, which the sizing program reads. Before the core was compacted the extraction gave 39.5 fF on outp, 36.9 fF on outn and 17.1 fF on the tail (commit 28a3702). After it, the figures are 23.7, 22.8 and 6.1 fF (commit d44060d), and the sizing program ends with sizing_ok = 1 on two tail units.

| Change to the drawing | outp (fF) | outn (fF) | tail (fF) |
|---|---|---|---|
| as drawn before | 39.5 | 36.9 | 17.1 |
| neighbouring fingers share their diffusion strips | 36.1 | 33.4 | 10.1 |
| loads and the pmos equaliser in a row of their own above the pair, the crossings moved above the latch | 28.4 | 25.6 | 9.7 |
| lower latch row (second half of the latch pair and the nmos equaliser) next to the loads | 27.4 | 24.6 | 9.7 |
| pair sources straight down to a tail track shared with the tail row, no tail strap | 26.1 | 25.1 | 9.7 |
| two tail units (fingers of 2.75 um, loads of 0.78 um) | 24.3 | 23.5 | 8.3 |
| tail strips on local interconnect only | 24.0 | 23.1 | 6.1 |

## What failed on the way

With the load row in the middle of the core, LVS found vdd and vss shorted through the substrate net. Each ring was tied to its supply by a metal1 line out to the spine, and the vdd tie of an nwell row below the top of the core crossed the vss spine, which sits inside the vdd spine. The vdd ties now run on metal2.

Two tail units did not fit at first. Their tail pole needs the tail node below about 4.6 fF of wiring at a source share of 0.75, and the output capacitor grid of 0.25 um stepped over the one size that meets both the ten-times rule and the 15.1 MHz bandwidth floor. The sizing program now takes the source share of the drawn strips (each source strip serves two fingers, so 0.5) and a grid of 0.05 um. The pole rule is then met at 10.1 times the dominant pole at ss_cold and 10.7 times at tt, with 15.9 MHz and 15.1 MHz of bandwidth. Both margins are thin, so every change to the layout must be followed by `python3 -m sizing.wiring` and `python3 -m sizing`, and the wiring test refuses a wiring file that was extracted from another layout script.

The smaller pair raises the untrimmed offset. Thirty mismatch samples at tt give -19.8 to +15.2 mV at three sigma (offset bench, extracted, commit d44060d), against -16.9 to +13.9 mV before. The split group of 64 units still covers it at ff_hot.
