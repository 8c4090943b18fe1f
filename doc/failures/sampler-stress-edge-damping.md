# Sampler: damping the local logic edges

The sampler bench of the clean-clone CI run of commit 5a8a265 gave 1.120 to 1.145 of VDD over the four corners (schematic), worst at ss_cold. The same bench at ss_cold at commit d44060d, with every pair printed, named start against start_series as the worst pair (1.718 V, 1.145 of VDD), ahead of delay against vdd (1.700 V) and bottom_hold against delay (1.686 V). The delay chain is made of long-channel inverters whose outputs carry little more than the next gates, so the input edge reaches each output through the gate to drain capacitance and carries it 0.17 to 0.2 V past the rails. start_series is the node between the two stacked pmos devices of the start NOR, and it floats above the rail while hold lifts the gate of the upper device.

Each of these nodes now has a MIM of a few times its own load: 2 x 2 um from delay and from bottom_hold to vss, and 1 x 1 um from start_series to the rail. A run with only these three (sampler bench, schematic, not committed) took ss_cold to 1.121, but the worst pair moved to kick against vdd. The kick capacitor brings the falling edge of pull back onto kick at the tracking edge, and the weak long-channel pull-down of kick does not hold it, so kick fell to -0.28 V at ff_hot and that corner rose to 1.148, above the old worst figure. A 2 x 2 um MIM from kick to vss divides that edge down as well.

| Corner | stress_ratio |
|---|---|
| tt | 1.129 |
| ss_cold | 1.115 |
| ss_hot | 1.125 |
| ff_hot | 1.129 |

The table gives the sampler bench with all four MIMs (schematic, commit 36421c8). Every other sampler and sampler_start row still holds at every corner, and the pedestal gain moved from -0.034% to -0.040% at ss_cold.

The row is still missed. The remaining pairs are kick against vdd and kick_b, the sample line from the bench's kit buffer (0.13 V above VDD at ss_cold), and the hold node against it. Every node that swings from rail to rail, and sits on a device whose other terminal is at the opposite rail, takes that device past VDD by exactly its own overshoot. So the row asks for no overshoot at all on any such node, and a damping capacitor only divides it.
