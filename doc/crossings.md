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

The comparator core is its Magic extraction in every run, and every other block is its schematic. Most rows were run on the netlists of commit b6abe84, after main with the re-sized arrays (2 x 2 um units, 32 units in the split group) and the re-sized, drawn comparator core had been merged, with the passive crossings from the crossings configuration of commit 0267017. The comparator at all four crossings and the conversion at ss, 1.9 V, 0 C were run again on commit f09d919, which has the comparator with its output equaliser and the split phase. The last column names the commit of each row. Stress figures are the largest voltage across two terminals of a device over VDD.

| Crossing | Bench | Figures | Rows | Commit |
|---|---|---|---|---|
| ff, 1.5 V, 70 C | sampler_start | boost at 95% in 29.8 ns, first track error 12.9 uV | met | b6abe84 |
| ff, 1.5 V, 70 C | split_switch | gaps 5.88, 6.14 and 5.26 ns, short on 72.0 ns before tracking, join on in 13.4 ns | met | b6abe84 |
| ff, 1.5 V, 70 C | comparator | 2.85 ns, right decision, preamplifier outputs -291 mV steered and -11.5 mV equalised | met | f09d919 |
| ff, 1.5 V, 70 C | sampler | Ron 199 ohm, spread 5.4 ohm, pedestal slope -0.018%, Cp 20.1 fF, MSB settling 4.3 ns, boosted devices 0.984 (0.982 at +1.3 V), every device 1.136 | sampler_stress missed, the rest met | b6abe84 |
| ff, 1.5 V, 70 C | conversion | code error 0.000 LSB, sign case 0.000 LSB, +-1.19 V 0.800 LSB, gain 420.00 codes/V, split switch 1.152 | split_stress missed, the rest met | b6abe84 |
| ss, 1.9 V, 0 C | sampler_start | boost at 95% in 50.3 ns, first track error 9.5 uV | met | b6abe84 |
| ss, 1.9 V, 0 C | split_switch | gaps 10.15, 10.10 and 10.05 ns, short on 62.2 ns before tracking, join on in 21.5 ns | met | b6abe84 |
| ss, 1.9 V, 0 C | comparator | 2.57 ns, right decision, preamplifier outputs -271 mV steered and -14.1 mV equalised | met | f09d919 |
| ss, 1.9 V, 0 C | sampler | Ron 158 ohm, spread 2.6 ohm, pedestal slope -0.030%, Cp 23.7 fF, MSB settling 11.4 ns, boosted devices 0.980 (0.980 at +1.3 V), every device 1.146 | sampler_stress missed, the rest met | b6abe84 |
| ss, 1.9 V, 0 C | conversion | code error 0.571 LSB, sign case 0.571 LSB, +-1.19 V 0.533 LSB, gain 418.10 codes/V, split switch 1.309 | split_stress missed, the rest met | f09d919 |
| ss_passive_low | sampler_start | boost at 95% in 32.2 ns, first track error 0.9 uV | met | b6abe84 |
| ss_passive_low | split_switch | gaps 7.19, 7.68 and 6.93 ns, short on 68.2 ns before tracking, join on in 16.9 ns | met | b6abe84 |
| ss_passive_low | comparator | 9.42 ns, right decision, preamplifier outputs -268 mV steered and -31.8 mV equalised | met | f09d919 |
| ss_passive_low | sampler | Ron 240 ohm, spread 8.4 ohm, pedestal slope -0.048%, Cp 20.3 fF, MSB settling 8.4 ns, boosted devices 0.990 (0.981 at +1.3 V), every device 1.159 | sampler_stress missed, the rest met | b6abe84 |
| ss_passive_low | conversion | code error 0.000 LSB, sign case 0.000 LSB, +-1.19 V 0.800 LSB, gain 420.00 codes/V, split switch 1.241 | split_stress missed, the rest met | b6abe84 |
| ff_passive_high | sampler_start | boost at 95% in 49.2 ns, first track error 6.9 uV | met | b6abe84 |
| ff_passive_high | split_switch | gaps 9.69, 9.61 and 9.55 ns, short on 63.2 ns before tracking, join on in 20.4 ns | met | b6abe84 |
| ff_passive_high | comparator | 1.75 ns, right decision, preamplifier outputs -294 mV steered and -7.1 mV equalised | met | f09d919 |
| ff_passive_high | sampler | Ron 142 ohm, spread 3.2 ohm, pedestal slope -0.005%, Cp 23.5 fF, MSB settling 5.8 ns, boosted devices 0.980 (0.980 at +1.3 V), every device 1.132 | sampler_stress missed, the rest met | b6abe84 |
| ff_passive_high | conversion | code error 0.714 LSB, sign case 0.429 LSB, +-1.19 V 0.533 LSB, gain 418.10 codes/V, split switch 1.169 | split_stress missed, the rest met | b6abe84 |

The sampler, the split switch and the whole conversion work at every crossing, with code errors no worse than at the sign-off corners. The code gain follows the capacitors, so ss_passive_low converts like ff_hot, and the DAC range beyond +-1.2 V, which sets the comparator offset limit, is no smaller at a crossing than at ff_hot. The rows sampler_stress and split_stress are missed here as at the sign-off corners, and stand in signoff/pending.

With its output equaliser (commit f09d919) the drawn comparator decides the 1.2 mV step after the 100 mV opposite decision with the right sign at all four crossings, in 1.75 ns (ff_passive_high) to 9.42 ns (ss_passive_low). The equaliser takes the preamplifier outputs from 268 to 294 mV of steered difference down to 7 to 32 mV before the next settling phase, and the largest residue is left at ss_passive_low, where the preamplifier is slowest. Before the equaliser (commit b6abe84) the comparator gave the wrong sign at ss, 1.9 V, 0 C and at ff_passive_high, because its preamplifier had not recovered from the large decision (see "Extracted comparator missed the second decision at the slow corners"). The whole conversion at ss, 1.9 V, 0 C gives a code error of 0.571 LSB on the same commit, as it did before.

## Changes after these runs

Four changes landed after the runs above: the LSB short widened to 3/0.15 um (commit e33dba0), the bottom-plate drivers (1 um NMOS, each PMOS 3.6 times its NMOS's width), the split group of 64 units (bit 5 moved to top_lsb), and res_high_po in place of res_xhigh_po in the sampler's rail divider and the split switch's delays. Of the runs above, only those named below were made again after them. The supply crossings of the comparator stand in CI as the rows comparator_decision_high_supply (ss_cold at 1.9 V) and comparator_delay_low_supply (ff_hot at 1.5 V), so they are run on every landing. The whole conversion at the two passive crossings was run again on the circuits of commit 56c1bc8, before the LSB short was widened (commit e33dba0):

| Crossing | Code error | Sign case | +-1.19 V | Split stress | Rows |
|---|---|---|---|---|---|
| ss_passive_low | 0.714 LSB | 0.357 LSB | 0 LSB | 1.094 | split_stress missed, the rest met |
| ff_passive_high | 0.714 LSB | 0.429 LSB | 0.667 LSB | 1.059 | split_stress missed, the rest met |

## Earlier run on the first-landing arrays

The same benches ran first on commit 36eb4ad, before the merge, on the first-landing arrays (1 x 1 um units, 128 units in the split group) and the schematic comparator. Every block worked at every crossing, every row other than sampler_stress and split_stress was met, and the comparator decided in 0.26 to 0.89 ns. The worst code error was 1.571 LSB (ff, 1.5 V and ss_passive_low), the split switch figure ranged from 1.138 to 1.184 away from one node, and the pedestal slope at ss_passive_low came to -0.183% against +-0.25%. At ff, 1.5 V, 70 C the split switch figure read 1.236 from join_stack, the node between the two series PMOS of the join phase, at -0.3 V. A copy of the deck run at a 0.2 ns step over the first 11.5 us kept that node between 0.434 and 1.504 V, as did the split switch bench (0.05 ns step), so that value is an error of the conversion bench's 2 ns step on a node of about 1 fF, and the figure without it is 1.099 to 1.100.
