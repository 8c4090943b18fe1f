# Split switch: top plates dip below vss on DAC edges

With the split phase and the RC delay chain in place, the largest pair of the split switch is a join gate against a top plate. The conversion bench gives split_stress_ratio = 1.139 at tt (2.05 V from join_b, at vdd, to top_p), 1.202 at ss_cold, 1.164 at ss_hot and 1.095 at ff_hot, every one from join_b against top_p (schematic, commit 46d2fee). The top plates fall to about -0.25 V for about a nanosecond each time a large group of bottom plates falls, both at the return to mid-code and at the early bit trials.

On the re-sized arrays (2 x 2 um units, 32 units in the split group, commit b6abe84) the dip is deeper: 1.219 at tt, 1.269 at ss_cold, 1.212 at ss_hot and 1.146 at ff_hot, each from top_p against vdd or against join_b.

The dip comes from the array. A run of the P cdac alone, with 178 fF on its top plate and bit 9 stepped through a kit buffer at tt, took the top plate to -0.211 V before it settled at -0.022 V, so 0.19 V of the dip is the transient of the bottom-plate drivers. The falling edges through the NMOS drivers are faster than the rising edges through the PMOS drivers on VREF, and the drivers that hold the other bits at VREF give way while the top plate falls. With the LSB group split off, the settled value is also 20 to 40 mV below vss, because the DAC spans more than +-1.2 V.

Attempts:
1. Open the join and close the LSB short half a cycle before the register returns to mid-code (split phase). The LSB plates no longer dip, and the ratio at tt went from 1.321 to 1.139 once the delay chain was mended ("Split switch: delay chain nodes swung past the rails").
2. Drop the PMOS of the join, so that no split switch device ties a top plate to vdd. The worst pair moved to the join NMOS, whose gate sits at vdd while the LSB group is joined and a bit trial takes the top plate to -0.26 V: 1.147 at tt and 1.180 at ss_cold. This gained nothing, so the PMOS was put back.

The remaining fix lies in the array: bottom-plate drivers whose falling edge is no faster than the rising one, or stronger drivers on the bits that stay at VREF. The row split_stress stands in signoff/pending with its best figures.
