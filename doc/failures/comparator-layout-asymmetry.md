# Extracted comparator kept its previous decision

The first drawing of the comparator core placed every latch device in one NMOS row and one PMOS row, each net on its own full-width track, and joined the tracks on spines at the right edge. It passed DRC and LVS, but the comparator bench at tt on the extracted netlist gave decn again for +1.2 mV after the 100 mV decision (decision_ok 0, delay_ns 1000), while the schematic decided in 0.30 ns. The extraction showed the latch nodes loaded unequally: dn 4.5 fF and dp 3.1 fF to vss, ln 4.1 fF and lp 4.6 fF, with clk coupling 5.4 fF into ln alone. An imbalance of about 1 fF on these nodes is worth several millivolts of offset, more than the 3.7 mV that the preamplifier passes on.

The latch is now drawn mirror-symmetric about the core axis. Each left device has its mirror on the right with every differential net swapped, tracks are split at the axis, spines sit at mirrored slots on both sides, and the nets that reach both halves (dn and dp, ln and lp, decp and decn) cross once in a channel of their own. The latch input pair is a cross-coupled quad over two rows with the latch tail split between them. The same bench on the extracted core then decided correctly at every corner (2.5 ns at tt, 7.9 ns at ss_cold).
