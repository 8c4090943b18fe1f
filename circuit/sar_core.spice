* sar core
.subckt sar_core inp inn vref ibias sample sample_b split clk_b rst_n
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ decp decn vdd vss

* samplers
xsample_p inp top_p sample sample_b vdd vss sampler
xsample_n inn top_n sample sample_b vdd vss sampler

* arrays
* The 64 lightest units sit on lsb_p and lsb_n, which the split switch keeps off the
* sampled node while tracking, so the DAC spans more than the sampled charge.
xdac_p top_p lsb_p dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1
+ vref vdd vss cdac
xdac_n top_n lsb_n dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1
+ vref vdd vss cdac

* share switch
* Mode 1 only. While share[k] is high both plates of bit k sit on the vcm bus.
* While rst_n is low the switch's tap sets the bus to VREF/2.
xshare bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1
+ bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ rst_n vcm vref vdd vss share_switch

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
* Bottom-plate trunks from the driver row to the share switch, 100 um of met2 each.
* The plates themselves are cw_bottom in cdac.
cw_bottom_p9 bottom_p9 vss 8f
cw_bottom_p8 bottom_p8 vss 8f
cw_bottom_p7 bottom_p7 vss 8f
cw_bottom_p6 bottom_p6 vss 8f
cw_bottom_p5 bottom_p5 vss 8f
cw_bottom_p4 bottom_p4 vss 8f
cw_bottom_p3 bottom_p3 vss 8f
cw_bottom_p2 bottom_p2 vss 8f
cw_bottom_p1 bottom_p1 vss 8f
cw_bottom_n9 bottom_n9 vss 8f
cw_bottom_n8 bottom_n8 vss 8f
cw_bottom_n7 bottom_n7 vss 8f
cw_bottom_n6 bottom_n6 vss 8f
cw_bottom_n5 bottom_n5 vss 8f
cw_bottom_n4 bottom_n4 vss 8f
cw_bottom_n3 bottom_n3 vss 8f
cw_bottom_n2 bottom_n2 vss 8f
cw_bottom_n1 bottom_n1 vss 8f
* share lines, 150 um of met1 from the pin to both driver rows and the share switch
cw_share9 share9 vss 12f
cw_share8 share8 vss 12f
cw_share7 share7 vss 12f
cw_share6 share6 vss 12f
cw_share5 share5 vss 12f
cw_share4 share4 vss 12f
cw_share3 share3 vss 12f
cw_share2 share2 vss 12f
cw_share1 share1 vss 12f
.ends sar_core
