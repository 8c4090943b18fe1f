# Sampler: negative overrange stresses the rail-fed devices

At 1.5 V with inn at -0.05 V (input -1.3 V), boot_bottom follows the pin while the boost rail stays at about 1.455 V, so 1.003 of VDD sits across xguard_n, xpull_start_n, xstart_down_n and xstart_kick_n before any edge. The sampler bench never went below 0 V, so no row saw it.

The bench now tracks and holds +1.3 V and -0.1 V after its MSB step and takes the terminal pairs over each span apart (sampler bench, schematic, commit 72a8ccd):

| Corner | 0 to 1.2 V, every device / boosted | +1.3 V, every device / boosted | -0.1 V, every device / boosted |
|---|---|---|---|
| tt | 1.120 / 0.983 | 1.119 / 0.981 | 1.119 / 1.036 |
| ss_cold | 1.145 / 0.985 | 1.145 / 0.980 | 1.144 / 1.050 |
| ss_hot | 1.127 / 0.983 | 1.127 / 0.980 | 1.128 / 1.048 |
| ff_hot | 1.121 / 0.982 | 1.121 / 0.981 | 1.120 / 1.034 |

The rail can't be lowered far enough. At -0.1 V the rail would have to sit 0.1 V below VDD less the edge margin, about 0.92 of VDD at 1.5 V, while the row sampler_start_charge needs the boost capacitor to reach 0.95 of VDD within one hold cycle. The rule is therefore stated for the pins instead: each input pin must stay at or above 0 V. Up to +1.3 V the boosted devices stay within 0.981 of VDD, which the row bootstrap_stress_high_input holds. The -0.1 V span is printed (low_input_stress_ratio, low_input_boost_stress_ratio) and held to no row, because it lies outside the stated input range.
