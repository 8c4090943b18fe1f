# Corner crossings

The sign-off corners pair slow devices with the low supply and fast devices with the high one, and move the resistors and capacitors with the devices. The specification's ranges also allow the opposite pairings, so each block's shortest bench was run once more, outside CI, at four crossings:

| Crossing | Process | VDD | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| fast and hot at low supply | ff | 1.5 V | 70 C | low |
| slow and cold at high supply | ss | 1.9 V | 0 C | high |
| slow devices, low passives (ss_passive_low) | ss | 1.5 V | 0 C | low |
| fast devices, high passives (ff_passive_high) | ff | 1.9 V | 70 C | high |

The first two are sign-off corners with another supply, so you can run them from the sign-off configuration:

    signoff sim signoff/backstay_sar.toml sampler_start split_switch comparator sampler conversion --corner ff_hot --at vdd=1.5 --samples 0
    signoff sim signoff/backstay_sar.toml sampler_start split_switch comparator sampler conversion --corner ss_cold --at vdd=1.9 --samples 0

The locked configuration has no corner for the last two, so bench/crossings/crossings.toml defines them. It is of kind models, includes nothing locked, lists the same cells and benches, and copies the rows of those benches with the same limits. CI runs only signoff/*.toml, so it never runs this file.

    signoff sim bench/crossings/crossings.toml sampler_start split_switch comparator sampler conversion

## Results

Every run used the schematic netlists of commit 36eb4ad (the conversion runs were repeated on commit 46d2fee, whose stress window starts after the first tracking phase, and gave the same figures), on the arrays of the first landing (1 x 1 um units, 128 units in the split group), because main had not yet gained the re-sized arrays. Stress figures are the largest voltage across two terminals of a device over VDD.

| Crossing | Bench | Figures | Rows |
|---|---|---|---|
| ff, 1.5 V, 70 C | sampler_start | boost at 95% in 29.8 ns, first track error 10.9 uV | met |
| ff, 1.5 V, 70 C | split_switch | gaps 5.88, 6.14 and 5.26 ns, short on 72.0 ns before tracking, join on in 13.4 ns | met |
| ff, 1.5 V, 70 C | comparator | 0.414 ns, right decision | met |
| ff, 1.5 V, 70 C | sampler | Ron 199 ohm, spread 5.6 ohm, pedestal slope -0.076%, Cp 68.1 fF, MSB settling 3.9 ns, boosted devices 0.984 (0.982 at +1.3 V), every device 1.136 | sampler_stress missed, the rest met |
| ff, 1.5 V, 70 C | conversion | code error 1.571 LSB, sign case 1.214 LSB, +-1.19 V 0.533 LSB, gain 410.95 codes/V, split switch 1.236 | split_stress missed, the rest met |
| ss, 1.9 V, 0 C | sampler_start | boost at 95% in 50.3 ns, first track error 9.4 uV | met |
| ss, 1.9 V, 0 C | split_switch | gaps 10.15, 10.10 and 10.05 ns, short on 62.2 ns before tracking, join on in 21.5 ns | met |
| ss, 1.9 V, 0 C | comparator | 0.356 ns, right decision | met |
| ss, 1.9 V, 0 C | sampler | Ron 157 ohm, spread 2.6 ohm, pedestal slope -0.098%, Cp 68.7 fF, MSB settling 11.1 ns, boosted devices 0.981 (0.980 at +1.3 V), every device 1.146 | sampler_stress missed, the rest met |
| ss, 1.9 V, 0 C | conversion | code error 0.857 LSB, sign case 1.071 LSB, +-1.19 V 0.267 LSB, gain 394.76 codes/V, split switch 1.184 | split_stress missed, the rest met |
| ss_passive_low | sampler_start | boost at 95% in 32.2 ns, first track error 0.01 uV | met |
| ss_passive_low | split_switch | gaps 7.19, 7.68 and 6.93 ns, short on 68.2 ns before tracking, join on in 16.9 ns | met |
| ss_passive_low | comparator | 0.888 ns, right decision | met |
| ss_passive_low | sampler | Ron 239 ohm, spread 8.4 ohm, pedestal slope -0.183%, Cp 68.8 fF, MSB settling 7.7 ns, boosted devices 0.990 (0.981 at +1.3 V), every device 1.159 | sampler_stress missed, the rest met |
| ss_passive_low | conversion | code error 1.571 LSB, sign case 1.214 LSB, +-1.19 V 0.533 LSB, gain 410.95 codes/V, split switch 1.138 | split_stress missed, the rest met |
| ff_passive_high | sampler_start | boost at 95% in 49.2 ns, first track error 4.5 uV | met |
| ff_passive_high | split_switch | gaps 9.69, 9.61 and 9.55 ns, short on 63.2 ns before tracking, join on in 20.4 ns | met |
| ff_passive_high | comparator | 0.259 ns, right decision | met |
| ff_passive_high | sampler | Ron 142 ohm, spread 3.3 ohm, pedestal slope -0.021%, Cp 68.1 fF, MSB settling 5.5 ns, boosted devices 0.980 (0.980 at +1.3 V), every device 1.132 | sampler_stress missed, the rest met |
| ff_passive_high | conversion | code error 0.857 LSB, sign case 1.071 LSB, +-1.19 V 0.267 LSB, gain 394.76 codes/V, split switch 1.139 | split_stress missed, the rest met |

Every block works at every crossing. The converter's code errors stay at or below the worst of the sign-off corners (1.571 LSB), and the code gain follows the capacitors alone, so ss_passive_low converts like ff_hot and ff_passive_high like ss_cold. The margin of the DAC range beyond +-1.2 V is therefore no smaller at a crossing than at ff_hot, and the comparator offset limit holds there too.

The only rows missed are sampler_stress and split_stress, which are missed at the sign-off corners as well and stand in signoff/pending. No new row was added for a crossing, because no block stopped working or missed a row there that it meets at the corners. Two figures move closer to their limits than at any corner and are worth watching: the pedestal slope at ss_passive_low (-0.183% against +-0.25%, -0.105% at ss_cold) and the stress of every sampler device at ss_passive_low (1.159 against 1.145 at ss_cold).

At ff, 1.5 V, 70 C the split switch figure of 1.236 comes from join_stack, the node between the two series PMOS of the join phase, which the conversion bench shows at about -0.3 V just after the join opens. A copy of the same deck run at a 0.2 ns step over the first 11.5 us keeps that node between 0.434 and 1.504 V, and the split switch bench at the same crossing (0.05 ns step) keeps it between 0.435 and 1.504 V, so the value is an error of the conversion bench's 2 ns step on a node of about 1 fF. Without that node the figure at this crossing is 1.099 to 1.100, from join_b and vdd against top_p, read from the plate and join waveforms of those copies.
