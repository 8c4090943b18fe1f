# Mismatch runs

Every figure on this page comes from `signoff sim` with the kit's mismatch models and fixed seeds, so a sample number always draws the same devices. The runs use the comparator core as extracted by Magic and the schematic netlists of the other blocks, with junction areas and wire estimates, at typical (tt, 1.8 V, 27 C).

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

Run: conversion bench, tt, 5 samples, `signoff sim signoff/backstay_sar.toml conversion --corner tt --samples 5`, commit f09d919, on the re-sized arrays with the drawn comparator core (with its output equaliser) as extracted by Magic and the split phase. The first line is the same bench without mismatch.

| Sample | Fitted code at 0 V | Gain (codes/V) | code_error_lsb | sign_error_lsb | full_scale_error_lsb | split_stress_ratio |
|---|---|---|---|---|---|---|
| none | 512.00 | 419.05 | 0.714 | 0.286 | 0.667 | 1.217 |
| 1 | 515.00 | 419.05 | 0.429 | 0.286 | 0.333 | 1.213 |
| 2 | 514.00 | 419.05 | 0.429 | 0.286 | 0.333 | 1.218 |
| 3 | 514.00 | 419.05 | 0.714 | 0.286 | 0.667 | 1.221 |
| 4 | 510.00 | 419.05 | 0.714 | 0.714 | 0.667 | 1.222 |
| 5 | 511.00 | 419.05 | 0.714 | 0.286 | 0.333 | 1.221 |

The codes of each sample, in the bench's order (-1.05, -0.75, -0.45, -0.15, +0.15, +0.45, +0.75, +1.05, +0.3, +1.19, -1.19 V):

| Sample | Codes |
|---|---|
| none | 72 198 324 449 575 701 827 952 638 1011 14 |
| 1 | 75 201 326 452 578 704 829 955 641 1014 16 |
| 2 | 74 200 325 451 577 703 828 954 640 1013 15 |
| 3 | 74 200 326 451 577 703 829 954 640 1013 16 |
| 4 | 70 195 321 447 573 698 824 950 635 1008 11 |
| 5 | 71 197 322 448 574 700 826 951 637 1010 12 |

Every sample meets the 3 LSB limit, with a worst code error of 0.714 LSB, so the row dc_codes_mismatch is met.

### Earlier run with a false operating point

The same run on commit 5b1c458, before the comparator had its output equaliser, gave 55.143 LSB for sample 2, and the other four samples stayed within 1.143 LSB. From -0.45 V upwards the codes of sample 2 fell short by 27 to 318 codes (73 194 297 378 448 525 595 664 502 692 16 against 73 198 324 450 575 701 826 952 638 1010 14 without mismatch), for a fitted gain of 281.43 codes/V. Its operating point had put the boost rail of the negative-side sampler at -142 V, so that side tracked through its PMOS alone ("Conversion: one mismatch sample loses its gain above -0.45 V" has the waveforms). The comparator's new devices moved the solver off that point, and the rail divider is now res_high_po, whose plain body model has no such solution.

The same five seeds on the first-landing arrays and schematic comparator (commit 72a8ccd) all met the limit, with a worst code error of 1.571 LSB:

| Sample | Fitted code at 0 V | Gain (codes/V) | code_error_lsb | split_stress_ratio |
|---|---|---|---|---|
| none | 511.50 | 401.43 | 1.286 | 1.139 |
| 1 | 509.00 | 400.95 | 1.571 | 1.139 |
| 2 | 511.00 | 400.95 | 1.571 | 1.138 |
| 3 | 514.00 | 400.95 | 1.571 | 1.141 |
| 4 | 514.00 | 400.95 | 1.571 | 1.143 |
| 5 | 511.00 | 400.95 | 1.571 | 1.140 |
