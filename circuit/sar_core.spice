* sar core
.subckt sar_core inp inn vref ibias sample sample_b split clk_b
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ decp decn vdd vss

* samplers
xsample_p inp top_p sample sample_b vdd vss sampler
xsample_n inn top_n sample sample_b vdd vss sampler

* arrays
* The 64 lightest units sit on lsb_p and lsb_n, which the split switch keeps off the
* sampled node while tracking, so the DAC spans more than the sampled charge.
xdac_p top_p lsb_p dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0 vref vdd vss cdac
xdac_n top_n lsb_n dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0 vref vdd vss cdac

* split switch
xsplit top_p top_n lsb_p lsb_n split vdd vss split_switch

* comparator
xcompare top_p top_n clk_b decp decn ibias vdd vss comparator

* wire estimates
* Top-plate route from array edge to the comparator input, 60 um of met3.
cw_top_p top_p vss 8f
cw_top_n top_n vss 8f
cw_split_top_p top_p vss 1f $ 10 um of met3 from the top strap to the join switch
cw_split_top_n top_n vss 1f $ 10 um of met3 from the top strap to the join switch
cw_lsb_p lsb_p vss 2.6f $ 30 um of met3 to the split switch, the strap is cw_top_lsb in cdac
cw_lsb_n lsb_n vss 2.6f $ 30 um of met3 to the split switch, the strap is cw_top_lsb in cdac
cw_split split vss 2f $ 25 um of met1 from the pin to the split switch
.ends sar_core
