# Split switch: top plates dip below vss on DAC edges

With the split phase and the RC delay chain in place, the largest pair of the split switch is a join gate against a top plate. The conversion bench gives split_stress_ratio = 1.139 at tt (2.05 V from join_b, at vdd, to top_p), 1.202 at ss_cold, 1.164 at ss_hot and 1.095 at ff_hot, every one from join_b against top_p (schematic, commit 46d2fee). The top plates fall to about -0.25 V for about a nanosecond each time a large group of bottom plates falls, both at the return to mid-code and at the early bit trials.

On the re-sized arrays (2 x 2 um units, 32 units in the split group, commit b6abe84) the dip is deeper: 1.219 at tt, 1.269 at ss_cold, 1.212 at ss_hot and 1.146 at ff_hot, each from top_p against vdd or against join_b.

The dip comes from the array. A run of the P cdac alone, with 178 fF on its top plate and bit 9 stepped through a kit buffer at tt, took the top plate to -0.211 V before it settled at -0.022 V, so 0.19 V of the dip is the transient of the bottom-plate drivers. The falling edges through the NMOS drivers are faster than the rising edges through the PMOS drivers on VREF, and the drivers that hold the other bits at VREF give way while the top plate falls. With the LSB group split off, the settled value is also 20 to 40 mV below vss, because the DAC spans more than +-1.2 V.

Attempts:
1. Open the join and close the LSB short half a cycle before the register returns to mid-code (split phase). The LSB plates no longer dip, and the ratio at tt went from 1.321 to 1.139 once the delay chain was mended ("Split switch: delay chain nodes swung past the rails").
2. Drop the PMOS of the join, so that no split switch device ties a top plate to vdd. The worst pair moved to the join NMOS, whose gate sits at vdd while the LSB group is joined and a bit trial takes the top plate to -0.26 V: 1.147 at tt and 1.180 at ss_cold. This gained nothing, so the PMOS was put back.
3. Balance the bottom-plate drivers. A 0.15 um NMOS with its gate at VDD pulled a bottom plate down 6.3 (ss_hot) to 10.9 (ss_cold) times as fast as a 0.15 um PMOS of equal width pulled it up from VREF, so the old 9 um NMOS against the 24 um PMOS of bit 9 fell about four times faster than it rose. Every NMOS driver is now 1 um long, where that ratio is 1.6 to 3.2 (highest at ss_cold), and each PMOS is 3.6 times the width of its NMOS (for the five lightest bits the NMOS is at the bin minimum and the PMOS is widened to 1.51 um), so the fall is never faster than the rise at any corner. In the P cdac alone, with 178 fF on its top plate, bit 9 falling from mid-scale now takes the top plate straight to its settled 13 to 19 mV, where it dipped to -0.21 to -0.35 V before. The rise is now up to about twice as fast as the fall (ss_hot), so the top plate can rise briefly past its settled level instead. In the same run, bit 9 falling while bits 8 to 0 rose lifted it from 0.6 V to 1.31 V for a moment at ss_hot.

In the ff_hot conversion deck run by plain ngspice, the top plates reach -0.033 V at the worst with the balanced drivers (width ratio 3.5), against -0.275 V with the cdac of commit f09d919, and no top plate pair is the worst pair any more. That -0.033 V is a notch of about 75 mV and 0.2 ns on the clock edge of a bit trial in which the P top plate then steps up by 0.3 V, before the bottom plates have moved. Its cause was not traced further. The worst pair is now inside the split switch's own phase logic (join against join_b, short_b against short_stack, early_b against vdd), whose lightly loaded nodes overshoot the rails at their own edges, as the sampler's local logic does. The figures of each corner are in the table below (conversion bench, schematic, commit c7d5f92, 64 units in the split group).

| Corner | split_stress_ratio | Worst pair |
|---|---|---|
| tt | 1.071 | short_b against short_stack |
| ss_cold | 1.080 | early_b against vdd |
| ss_hot | 1.075 | short_b against short_stack |
| ff_hot | 1.074 | short against short_b |

The row split_stress is still missed. The remaining fix lies in the split switch's phase logic.
