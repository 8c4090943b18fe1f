* comparator
.include preamp.spice
.include latch.spice
.include bias.spice

.subckt comparator inp inn clk decp decn ibias vdd vss

* blocks
xbias ibias tail_bias vdd vss bias
xpre inp inn outp outn tail_bias vdd vss preamp
xlatch outp outn clk decp decn vdd vss latch

* wire estimates
cw_outp outp vss 3f $ 30 um met1 from preamp to latch
cw_outn outn vss 3f $ 30 um met1 from preamp to latch
cw_tail_bias tail_bias vss 2f $ 20 um met1 from bias to tail
cw_clk clk vss 2f $ 20 um met1 clock into the latch
cw_decp decp vss 2f $ 20 um met1 to the core edge
cw_decn decn vss 2f $ 20 um met1 to the core edge
.ends comparator
