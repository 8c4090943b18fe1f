# Split switch: damping the phase logic

The worst pair of the split switch sat inside its own phase logic: short_b against short_stack at ss_hot (1.075 of VDD in a run of the conversion bench with the compacted comparator just before this change, schematic, and 1.071 in the clean-clone CI run of commit 5a8a265). short_stack is the node between the two series nmos devices of the short NAND, and the falling edge on the lower gate pushes it below vss while the upper device is off. The other nodes of the chain (early_b and late_b, which drive only the delay resistors, short_b, and join_b, which drives two small pmos gates) take their input edges through the gate to drain capacitance of their own inverters.

Each of these nodes, and the series node join_stack of the pmos pair, now has the smallest MIM (1 x 1 um) to the rail that its devices rest on, a few times the node's own load. The split input itself has one too, because at ss_cold the worst pair became split against vss, where the controller's kit buffer carries the line about 0.12 V past VDD. A further MIM on short, the gate of the LSB short, made tt worse (1.080 against 1.062), because short_b and short then crossed more slowly, so it was not kept.

| Corner | split_stress_ratio | Worst pair |
|---|---|---|
| tt | 1.062 | short against short_b |
| ss_cold | 1.058 | short against short_b |
| ss_hot | 1.070 | short against short_b |
| ff_hot | 1.065 | short against short_b |
| ss_cold at 1.9 V | 1.072 | join_b against top_p (2.04 V) |

The table gives the conversion bench with the damping MIMs (schematic, commit d7424e9, the last row with `--at vdd=1.9`). Against the clean-clone CI run of commit 5a8a265 (1.062 to 1.071), tt and ss_cold fell, ss_hot moved from 1.071 to 1.070, and ff_hot rose from about 1.062 to 1.065. At ss, 1.9 V, 0 C the worst pair is join_b against top_p, as it was before (1.068 of VDD in the design review of the specification built), and it reached 1.072. The split switch bench still meets every one of its rows at every corner.

The conversion runs used the controller of commit e286fcd built for d_cosim, because the conversion deck at commit d7424e9 still places the controller with three inputs and 23 outputs while the controller of commit 28a3702 has four and 32.

The row is still missed. short and short_b are the output and input of one inverter, and both swing from rail to rail, so any overshoot of either adds directly to VDD across that inverter's devices. A damping capacitor only divides the overshoot, and slowing one node of a pair lets the other run further, so this route cannot reach 1.0.
