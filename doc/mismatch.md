# Mismatch runs

Every figure on this page comes from `signoff sim` with the kit's mismatch models and fixed seeds, so a sample number always draws the same devices. The runs use the schematic netlists with junction areas and wire estimates, at typical (tt, 1.8 V, 27 C).

## Comparator offset

The offset bench drives the comparator (preamplifier, StrongARM latch, SR latch and bias) from two 3.7 pF top plates whose bottom plates are fed through 2 kOhm, with a kit buffer on each decision output. Each run is one mismatch sample. It bisects the input between -40 and +40 mV in 14 trials, each a reset and a single decision from the same operating point, and then reads the top plates at the midpoint of the last interval. The figure offset_mv is that top-plate difference, untrimmed. A search that ends on a bound, or a decision that is not a clean 0 or 1, prints 1000 mV, so that the row fails.

### Limit

The offset must not push either end of the +-1.2 V full scale out of the codes at cap low (ff_hot), where the DAC range beyond full scale is smallest. With G the fitted code gain at ff_hot, c0 the fitted code at 0 V and k the share of the sampled differential charge that stays on the top plates once the LSB group is joined, the limit at the top plates is

    L = k x (min(1022.5 - c0, c0 - 0.5) / G - 1.2 V)

The figures used come from the schematic runs of commit b6abe84, on the re-sized arrays (2 x 2 um units, 32 units in the split group). The conversion bench at ff_hot gives G = 420.00 codes/V and c0 = 513.00, and the split switch bench at ff_hot gives k = 0.96863. The margin at the input is 509.5 / 420.00 - 1.2 = 13.1 mV, and L = 12.7 mV, so the row comparator_offset holds mean plus and minus three sigma within +-12.6 mV. Any change of the unit or the split group changes G and k, and the limit must then be worked out again from the same formula. On the first-landing arrays (1 x 1 um units, 128 units in the split group) the same formula gave 38.4 mV.

### Results

Run: offset bench, tt, 30 samples, `signoff sim signoff/backstay_sar.toml offset --corner tt --samples 30`, commit b6abe84, with the drawn comparator core as extracted by Magic.

| Figure | Value |
|---|---|
| mean | -3.06 mV |
| sigma (sample) | 5.33 mV |
| mean - 3 sigma | -19.06 mV |
| mean + 3 sigma | 12.94 mV |
| smallest, largest | -15.11 mV, 6.15 mV |
| samples beyond +-12.6 mV | 1 of 30 |
| row comparator_offset (+-12.6 mV) | not met |

The row is not met. The re-sized arrays leave only 13.1 mV of DAC range beyond +-1.2 V at ff_hot, while the comparator's offset spreads with a sigma of 5.3 mV, so about one converter in thirty would clip at one end of full scale at cap low (3.7% for a normal spread with this mean and sigma). Either a larger split group (each unit added to it widens the range by about 1.2 mV at the input at ff_hot) or a comparator with less offset closes it. The same bench on the first-landing schematic comparator, commit f3c3899, gave a mean of -0.44 mV and a sigma of 5.22 mV, which met the 38.4 mV of the first-landing arrays.

| Sample | offset_mv |
|---|---|
| 1 | 0.06 |
| 2 | 6.05 |
| 3 | -6.85 |
| 4 | -9.01 |
| 5 | -7.59 |
| 6 | -4.29 |
| 7 | 6.15 |
| 8 | -8.29 |
| 9 | -0.87 |
| 10 | 4.62 |
| 11 | -7.52 |
| 12 | -9.14 |
| 13 | -2.58 |
| 14 | -8.91 |
| 15 | -0.38 |
| 16 | -1.40 |
| 17 | 2.11 |
| 18 | -8.08 |
| 19 | 3.99 |
| 20 | -1.07 |
| 21 | -15.11 |
| 22 | -5.12 |
| 23 | -7.90 |
| 24 | -5.58 |
| 25 | 1.06 |
| 26 | -4.75 |
| 27 | 2.31 |
| 28 | -3.57 |
| 29 | -4.16 |
| 30 | 3.88 |

## Whole conversion

The conversion bench runs the whole converter (both samplers, both arrays, the split switch, the comparator and the controller in d_cosim) with one mismatch sample a run, and converts the eight DC inputs at (2i-9)/8 of full scale, the +0.3 V sign case and +-1.19 V. Each sample is held to the dc_codes limit of 3 LSB by the row dc_codes_mismatch. Because the cdac types out every unit as its own instance, each unit capacitor takes its own mismatch draw.

Run: conversion bench, tt, 5 samples, `signoff sim signoff/backstay_sar.toml conversion --corner tt --samples 5`, on the netlists and benches of commit 72a8ccd. The first line is the same bench without mismatch.

| Sample | Fitted code at 0 V | Gain (codes/V) | code_error_lsb | sign_error_lsb | full_scale_error_lsb | split_stress_ratio |
|---|---|---|---|---|---|---|
| none | 511.50 | 401.43 | 1.286 | 1.071 | 0.200 | 1.139 |
| 1 | 509.00 | 400.95 | 1.571 | 1.714 | 0.133 | 1.139 |
| 2 | 511.00 | 400.95 | 1.571 | 1.714 | 0.133 | 1.138 |
| 3 | 514.00 | 400.95 | 1.571 | 0.714 | 0.133 | 1.141 |
| 4 | 514.00 | 400.95 | 1.571 | 1.714 | 0.133 | 1.143 |
| 5 | 511.00 | 400.95 | 1.571 | 0.714 | 0.133 | 1.140 |

Every sample meets the 3 LSB limit, with a worst code error of 1.571 LSB. The samples shift the transfer by -2.5 to +2.5 codes, consistent with the comparator offset sigma of 5.2 mV at the top plates (2.3 codes at the input). The split switch stress ranges from 1.138 to 1.143 over the five samples (taken from 1 us on; the later start of commit 46d2fee leaves the figure at tt unchanged), so mismatch barely moves it (the row split_stress is not met, see signoff/pending).

The codes of each sample, in the bench's order (-1.05, -0.75, -0.45, -0.15, +0.15, +0.45, +0.75, +1.05, +0.3, +1.19, -1.19 V):

| Sample | Codes |
|---|---|
| none | 90 210 330 450 573 693 813 933 633 989 34 |
| 1 | 88 208 328 448 570 691 811 930 631 986 32 |
| 2 | 90 210 329 450 572 693 813 932 633 988 34 |
| 3 | 93 212 332 453 575 696 815 935 635 991 37 |
| 4 | 93 213 332 453 575 696 815 935 636 991 37 |
| 5 | 90 209 329 450 572 692 812 932 632 988 34 |
