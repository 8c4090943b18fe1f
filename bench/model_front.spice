top-plate charge of the held front end for the model

* supplies and bias
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
ibias_feed vdd ibias 1u

* differential top-plate voltage
* The top plates are driven straight from sources at 0.6 V common mode. From 10 ns
* they step through -1.4 to +1.4 V in 29 levels of 30 ns with the LSB group off the
* node, then back to 0 V. Split falls at 900 ns, and the tops step to -0.1 V and
* +0.1 V with the LSB group joined. The sweep is taken with the group off, because
* at 1.5 V the join barely conducts with a top plate near 0.8 to 1.0 V and the LSB
* plates would lag the 30 ns levels.
.func level(j) {-1.4 + 0.1*j}
.func edge(j) {10n + 30n*j}
vtop_p top_p 0 pwl(0 0.6
+ {edge(0)} 0.6 {edge(0)+2n} {0.6+level(0)/2} {edge(1)} {0.6+level(0)/2} {edge(1)+2n} {0.6+level(1)/2}
+ {edge(2)} {0.6+level(1)/2} {edge(2)+2n} {0.6+level(2)/2} {edge(3)} {0.6+level(2)/2} {edge(3)+2n} {0.6+level(3)/2}
+ {edge(4)} {0.6+level(3)/2} {edge(4)+2n} {0.6+level(4)/2} {edge(5)} {0.6+level(4)/2} {edge(5)+2n} {0.6+level(5)/2}
+ {edge(6)} {0.6+level(5)/2} {edge(6)+2n} {0.6+level(6)/2} {edge(7)} {0.6+level(6)/2} {edge(7)+2n} {0.6+level(7)/2}
+ {edge(8)} {0.6+level(7)/2} {edge(8)+2n} {0.6+level(8)/2} {edge(9)} {0.6+level(8)/2} {edge(9)+2n} {0.6+level(9)/2}
+ {edge(10)} {0.6+level(9)/2} {edge(10)+2n} {0.6+level(10)/2} {edge(11)} {0.6+level(10)/2} {edge(11)+2n} {0.6+level(11)/2}
+ {edge(12)} {0.6+level(11)/2} {edge(12)+2n} {0.6+level(12)/2} {edge(13)} {0.6+level(12)/2} {edge(13)+2n} {0.6+level(13)/2}
+ {edge(14)} {0.6+level(13)/2} {edge(14)+2n} {0.6+level(14)/2} {edge(15)} {0.6+level(14)/2} {edge(15)+2n} {0.6+level(15)/2}
+ {edge(16)} {0.6+level(15)/2} {edge(16)+2n} {0.6+level(16)/2} {edge(17)} {0.6+level(16)/2} {edge(17)+2n} {0.6+level(17)/2}
+ {edge(18)} {0.6+level(17)/2} {edge(18)+2n} {0.6+level(18)/2} {edge(19)} {0.6+level(18)/2} {edge(19)+2n} {0.6+level(19)/2}
+ {edge(20)} {0.6+level(19)/2} {edge(20)+2n} {0.6+level(20)/2} {edge(21)} {0.6+level(20)/2} {edge(21)+2n} {0.6+level(21)/2}
+ {edge(22)} {0.6+level(21)/2} {edge(22)+2n} {0.6+level(22)/2} {edge(23)} {0.6+level(22)/2} {edge(23)+2n} {0.6+level(23)/2}
+ {edge(24)} {0.6+level(23)/2} {edge(24)+2n} {0.6+level(24)/2} {edge(25)} {0.6+level(24)/2} {edge(25)+2n} {0.6+level(25)/2}
+ {edge(26)} {0.6+level(25)/2} {edge(26)+2n} {0.6+level(26)/2} {edge(27)} {0.6+level(26)/2} {edge(27)+2n} {0.6+level(27)/2}
+ {edge(28)} {0.6+level(27)/2} {edge(28)+2n} {0.6+level(28)/2} {edge(29)} {0.6+level(28)/2} {edge(29)+2n} 0.6
+ 1000n 0.6 1002n 0.55 1050n 0.55 1052n 0.65)
vtop_n top_n 0 pwl(0 0.6
+ {edge(0)} 0.6 {edge(0)+2n} {0.6-level(0)/2} {edge(1)} {0.6-level(0)/2} {edge(1)+2n} {0.6-level(1)/2}
+ {edge(2)} {0.6-level(1)/2} {edge(2)+2n} {0.6-level(2)/2} {edge(3)} {0.6-level(2)/2} {edge(3)+2n} {0.6-level(3)/2}
+ {edge(4)} {0.6-level(3)/2} {edge(4)+2n} {0.6-level(4)/2} {edge(5)} {0.6-level(4)/2} {edge(5)+2n} {0.6-level(5)/2}
+ {edge(6)} {0.6-level(5)/2} {edge(6)+2n} {0.6-level(6)/2} {edge(7)} {0.6-level(6)/2} {edge(7)+2n} {0.6-level(7)/2}
+ {edge(8)} {0.6-level(7)/2} {edge(8)+2n} {0.6-level(8)/2} {edge(9)} {0.6-level(8)/2} {edge(9)+2n} {0.6-level(9)/2}
+ {edge(10)} {0.6-level(9)/2} {edge(10)+2n} {0.6-level(10)/2} {edge(11)} {0.6-level(10)/2} {edge(11)+2n} {0.6-level(11)/2}
+ {edge(12)} {0.6-level(11)/2} {edge(12)+2n} {0.6-level(12)/2} {edge(13)} {0.6-level(12)/2} {edge(13)+2n} {0.6-level(13)/2}
+ {edge(14)} {0.6-level(13)/2} {edge(14)+2n} {0.6-level(14)/2} {edge(15)} {0.6-level(14)/2} {edge(15)+2n} {0.6-level(15)/2}
+ {edge(16)} {0.6-level(15)/2} {edge(16)+2n} {0.6-level(16)/2} {edge(17)} {0.6-level(16)/2} {edge(17)+2n} {0.6-level(17)/2}
+ {edge(18)} {0.6-level(17)/2} {edge(18)+2n} {0.6-level(18)/2} {edge(19)} {0.6-level(18)/2} {edge(19)+2n} {0.6-level(19)/2}
+ {edge(20)} {0.6-level(19)/2} {edge(20)+2n} {0.6-level(20)/2} {edge(21)} {0.6-level(20)/2} {edge(21)+2n} {0.6-level(21)/2}
+ {edge(22)} {0.6-level(21)/2} {edge(22)+2n} {0.6-level(22)/2} {edge(23)} {0.6-level(22)/2} {edge(23)+2n} {0.6-level(23)/2}
+ {edge(24)} {0.6-level(23)/2} {edge(24)+2n} {0.6-level(24)/2} {edge(25)} {0.6-level(24)/2} {edge(25)+2n} {0.6-level(25)/2}
+ {edge(26)} {0.6-level(25)/2} {edge(26)+2n} {0.6-level(26)/2} {edge(27)} {0.6-level(26)/2} {edge(27)+2n} {0.6-level(27)/2}
+ {edge(28)} {0.6-level(27)/2} {edge(28)+2n} {0.6-level(28)/2} {edge(29)} {0.6-level(28)/2} {edge(29)+2n} 0.6
+ 1000n 0.6 1002n 0.65 1050n 0.65 1052n 0.55)

* sampler inputs follow the top plates through the source resistance, so the open switches carry no current
einp inp_source 0 top_p 0 1
einn inn_source 0 top_n 0 1
rinp inp_source inp 2k
rinn inn_source inn 2k

* controls through kit cells: samplers holding, DAC at mid-code, latch in reset
vhigh high_source 0 {vdd}
vlow low_source 0 0
vsplit split_source 0 pwl(0 {vdd} 900n {vdd} 901n 0)
xsample low_source 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsample_b low_source 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2
xsplit_drive split_source 0 0 vdd vdd split sky130_fd_sc_hd__buf_2
xlatch_clock high_source 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xone high_source 0 0 vdd vdd one sky130_fd_sc_hd__buf_2
xzero low_source 0 0 vdd vdd zero sky130_fd_sc_hd__buf_2

* front end as wired in sar_core
xsample_p inp top_p sample sample_b vdd 0 sampler
xsample_n inn top_n sample sample_b vdd 0 sampler
xdac_p top_p lsb_p one zero zero zero zero zero zero zero zero zero 0 0 0 0 0 0 0 0 0 bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 vref vdd 0 cdac
xdac_n top_n lsb_n zero one one one one one one one one one 0 0 0 0 0 0 0 0 0 bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 vref vdd 0 cdac
xsplit top_p top_n lsb_p lsb_n split vdd 0 split_switch
xshare bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1
+ bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1
+ 0 0 0 0 0 0 0 0 0 one vcm vref vdd 0 share_switch
xcompare top_p top_n clk_b decp decn ibias vdd 0 comparator
xload_decp decp 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
xload_decn decn 0 0 vdd vdd decn_load sky130_fd_sc_hd__buf_2

* charge step into the vcm bus
* 1 pC from 100 to 201 ns, with every pair driven and off the bus, gives the
* bus capacitance from the step and the divider from the slow return after it.
ibus_step 0 vcm pwl(0 0 100n 0 101n 10u 200n 10u 201n 0)

* wire estimates of sar_core
cw_top_p top_p 0 8f
cw_top_n top_n 0 8f
cw_split_top_p top_p 0 1f
cw_split_top_n top_n 0 1f
cw_lsb_p lsb_p 0 2.6f
cw_lsb_n lsb_n 0 2.6f

.control
set num_threads=1
option reltol=1e-5
save i(vtop_p) i(vtop_n) vcm vref
tran 0.1n 1080n

* charge into each sampled node at the end of every level, fC
let j = 0
while j lt 29
  let t_end = 38n + 30n * j
  let vd = -1.4 + 0.1 * j
  meas tran total_p integ i(vtop_p) from=2n to=$&t_end
  meas tran total_n integ i(vtop_n) from=2n to=$&t_end
  let charge_p = -total_p * 1e15
  let charge_n = -total_n * 1e15
  echo "level$&j = $&vd"
  echo "held_p$&j = $&charge_p"
  echo "held_n$&j = $&charge_n"
  let j = j + 1
end

* charge of the joined node at -0.1 and +0.1 V
meas tran low_p integ i(vtop_p) from=2n to=1048n
meas tran low_n integ i(vtop_n) from=2n to=1048n
meas tran high_p integ i(vtop_p) from=2n to=1078n
meas tran high_n integ i(vtop_n) from=2n to=1078n
let joined_low_p = -low_p * 1e15
let joined_low_n = -low_n * 1e15
let joined_high_p = -high_p * 1e15
let joined_high_n = -high_n * 1e15
echo "joined_low_p = $&joined_low_p"
echo "joined_low_n = $&joined_low_n"
echo "joined_high_p = $&joined_high_p"
echo "joined_high_n = $&joined_high_n"

* vcm bus before and after the step, V and V s
meas tran bus_level_v avg v(vcm) from=50n to=99n
meas tran bus_stepped_v avg v(vcm) from=250n to=260n
meas tran bus_late_v avg v(vcm) from=1040n to=1050n
meas tran bus_area integ v(vcm) from=100n to=255n
meas tran vref_v avg v(vref) from=50n to=99n
echo "bus_level_v = $&bus_level_v"
echo "bus_stepped_v = $&bus_stepped_v"
echo "bus_late_v = $&bus_late_v"
echo "bus_area_vs = $&bus_area"
echo "vref_v = $&vref_v"
.endc
.end
