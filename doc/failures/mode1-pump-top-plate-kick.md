# Mode 1: the pump cycles drive the top plates past the rails

The pump cycles of the controller drive every pair apart with dp = 1111111110
while the samplers track, so every P plate of bits 9 to 1 falls to vss and every
N plate rises to VREF on one edge, and on the next edge all of them return to
the bus. Each edge moves nearly the whole array of one side by about VREF/2 at
once, and the top plates follow before the sampler and the 2 kOhm source can
hold them. In the conversion bench in mode 1 (schematic, commit a16d171) the
split switch's worst terminal pair reaches 1.190 (ff_hot) to 1.241 (ss_cold) of
VDD, the top plate against VDD, against 1.066 to 1.081 in mode 0. From a
discharged bus (a copy of the vcm_start bench at ss_cold that also printed the
extremes, schematic) the top plates reach -0.63 V and 1.31 V during the pumps,
while they stay within 0.51 to 0.99 V through the conversions that follow,
which points at the pumps and not at the conversions.

A fix inside the arrays or the share switch would have to slow the drivers'
edges below the sampler's time constant, which the settling of mode 0 does not
allow. A pump code of mid-code (1000000000) would drive every pair apart just as
well, but moves bit 9 against bits 8 to 1 on each side, so each top plate sees
a net step of two units instead of 1022 once the bus has settled. The
controller's pump code is outside this block, so the finding is recorded and
split_stress_mode1 stays on the pending list.
