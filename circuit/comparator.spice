* comparator
.include preamp.spice
.include latch.spice
.include bias.spice

.subckt comparator inp inn clk decp decn ibias vdd vss

* blocks
xbias ibias tail_bias vdd vss bias
xpre inp inn outp outn tail_bias vdd vss preamp
xlatch outp outn clk decp decn vdd vss latch

.ends comparator
