# Comparator repeated its previous decision

With the NAND SR latch wired straight to the StrongARM outputs, the comparator bench at tt (schematic) resolved the 100 mV decision but then gave decn again for +1.2 mV, so decision_ok was 0. The NAND input on the held side had its series device conducting to vss and the other did not, so the two regeneration nodes carried unequal capacitance and the latch favoured the last decision. Each StrongARM output now drives one small inverter pair before the SR latch, whose input load does not depend on the held state. The same bench then decided correctly at every corner.
