# Extracted comparator kept its previous decision

The first drawing of the comparator core placed every latch device in one NMOS row and one PMOS row, each net on its own full-width track, and joined the tracks on spines at the right edge. It passed DRC and LVS, but the comparator bench at tt on the extracted netlist gave decn again for +1.2 mV after the 100 mV decision (decision_ok 0, delay_ns 1000), while the schematic decided in 0.30 ns. The extraction showed the latch nodes loaded unequally: dn 4.5 fF and dp 3.1 fF to vss, ln 4.1 fF and lp 4.6 fF, with clk coupling 5.4 fF into ln alone. An imbalance of about 1 fF on these nodes is worth several millivolts of offset, more than the 3.7 mV that the preamplifier passes on.

The latch is now drawn mirror-symmetric about the core axis. Each left device has its mirror on the right with every differential net swapped, tracks are split at the axis, spines sit at mirrored slots on both sides, and the nets that reach both halves (dn and dp, ln and lp, decp and decn) cross once in a channel of their own. The latch input pair is a cross-coupled quad over two rows with the latch tail split between them. The same bench on the extracted core then decided correctly at every corner (2.5 ns at tt, 7.9 ns at ss_cold).

The mirrored drawing still resolved only about 0.7 mV of the 1.25 mV step at the clock edge (tt, extracted), against 1.247 mV on the schematic, and took 2.5 ns at tt and 7.9 ns at ss_cold against 0.30 and 0.89 ns. Removing the extracted capacitors that join the inputs to the latch restored the full step: the inn track ran beside the lowest crossing track, so inn carried 0.49 fF to dn and 0.42 fF to dp while inp carried under 0.1 fF, and each latch swing kicked a differential charge onto the floating top plates. A vss shield now runs above the input tracks. Adjacent tracks and spines of switching nets (ln beside lp, dn beside ln) also loaded the regeneration nodes with 5 to 12 fF each. The crossings now carry a vss shield inside each pair, the swapped gate tracks are kept apart, and the spines of switching nets sit in separate slots. The step at the edge is then 1.242 mV, and the decision takes 1.9 ns at tt and 5.4 ns at ss_cold.
