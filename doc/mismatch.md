# Mismatch runs

Every figure on this page comes from `signoff sim` with the kit's mismatch models and fixed seeds, so a sample number always draws the same devices. The runs use the schematic netlists with junction areas and wire estimates, at typical (tt, 1.8 V, 27 C).

## Comparator offset

The offset bench drives the comparator (preamplifier, StrongARM latch, SR latch and bias) from two 3.7 pF top plates whose bottom plates are fed through 2 kOhm, with a kit buffer on each decision output. Each run is one mismatch sample. It bisects the input between -40 and +40 mV in 14 trials, each a reset and a single decision from the same operating point, and then reads the top plates at the midpoint of the last interval. The figure offset_mv is that top-plate difference, untrimmed. A search that ends on a bound, or a decision that is not a clean 0 or 1, prints 1000 mV, so that the row fails.

### Limit

The offset must not push either end of the +-1.2 V full scale out of the codes at cap low (ff_hot), where the DAC range beyond full scale is smallest. With G the fitted code gain at ff_hot, c0 the fitted code at 0 V and k the share of the sampled differential charge that stays on the top plates once the LSB group is joined, the limit at the top plates is

    L = k x (min(1022.5 - c0, c0 - 0.5) / G - 1.2 V)

The figures used come from commit 9d1674e on the current arrays (1 x 1 um units, 128 units in the split group). The conversion bench at ff_hot gives G = 410.95 codes/V and c0 = 511.50, and the split switch bench at ff_hot gives k = 0.88374. The margin at the input is 1.2435 - 1.2 = 43.5 mV, and L = 38.4 mV, so the row comparator_offset holds mean plus and minus three sigma within +-38 mV. Any change of the unit or the split group changes G and k, and the limit must then be worked out again from the same formula.

### Results

Run: offset bench, tt, 30 samples, `signoff sim signoff/backstay_sar.toml offset --corner tt --samples 30`, commit f3c3899.

| Figure | Value |
|---|---|
| mean | -0.44 mV |
| sigma (sample) | 5.22 mV |
| mean - 3 sigma | -16.11 mV |
| mean + 3 sigma | 15.23 mV |
| smallest, largest | -11.25 mV, 8.73 mV |
| row comparator_offset (+-38 mV) | met |

| Sample | offset_mv |
|---|---|
| 1 | 1.69 |
| 2 | 3.56 |
| 3 | 8.73 |
| 4 | 0.10 |
| 5 | 3.70 |
| 6 | 2.60 |
| 7 | 4.52 |
| 8 | -10.51 |
| 9 | -1.61 |
| 10 | -7.19 |
| 11 | -1.71 |
| 12 | -1.12 |
| 13 | 6.95 |
| 14 | -3.72 |
| 15 | -0.01 |
| 16 | 8.25 |
| 17 | -2.31 |
| 18 | 3.25 |
| 19 | -1.80 |
| 20 | -2.46 |
| 21 | 2.73 |
| 22 | -11.25 |
| 23 | -2.71 |
| 24 | -2.35 |
| 25 | -1.75 |
| 26 | -9.32 |
| 27 | -0.71 |
| 28 | -5.00 |
| 29 | 8.56 |
| 30 | -2.19 |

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
