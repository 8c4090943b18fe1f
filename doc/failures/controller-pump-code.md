# Controller: the all-ones pump kicked the top plates past the rails

The first mode 1 controller drove every pair apart for its pump cycles with dp = 1111111110, so on one edge every P plate of bits 9 to 1 went to vss and every N plate to VREF, and on the next edge all of them returned to the vcm bus. With the bus settled at VREF/2 that moves nearly the whole array of each side by VREF/2 at once, faster than the sampler and the 2 kOhm source can hold the top plate. The conversion bench in mode 1 at ss_cold (schematic, circuit of commit ba69522) gave 1.237 of VDD across the split switch's worst terminal pair, against 1.07 in mode 0, and the start from a discharged bus took the top plates to -0.63 V and 1.31 V during the pumps (doc/failures, "Mode 1: the pump cycles drive the top plates past the rails").

The pump now leaves the register at mid-code and toggles only share. Every pair is still driven apart (the P and N plates of each bit are complementary at mid-code), so each return brings VREF times the pair's capacitance to the bus and the bus converges to VREF/2 as before, in five pumps. Bit 9 moves against bits 8 to 1, so with the bus settled each top plate steps by two units, and from a discharged bus by about VREF/2 instead of VREF. The controller testbench checks dp at mid-code in every pump cycle.

The conversion bench in mode 1 at ss_cold on commit a057c82 (schematic, `signoff sim signoff/backstay_sar.toml conversion --corner ss_cold --at mode=1 --samples 0`) then gave 1.079 of VDD across the split switch's worst pair, near the 1.07 of mode 0, which stays on the pending list as split_stress. Its eleven codes are those of mode 0 at ss_cold, with a code error of 0.571 LSB after the two-point fit and the vcm bus at 0.593 V at the hold edge of the first conversion.
