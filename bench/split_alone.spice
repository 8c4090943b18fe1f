split switch alone

* supplies
vsupply vdd 0 {vdd}

* Split rises at 100 ns and 500 ns and falls at the hold edges at 300 ns and 700 ns,
* through the controller's kit buffer.
vsplit_control split_control 0 pwl(0 0 100n 0 101n {vdd} 300n {vdd} 301n 0
+ 500n 0 501n {vdd} 700n {vdd} 701n 0)
xsplit_buffer split_control 0 0 vdd vdd split sky130_fd_sc_hd__buf_2

* Each top plate holds the array's sampled charge, about 11.5 pF at cap high, set to the
* common mode through a resistor far slower than the bench.
vcommon common 0 0.6
rhold_p common top_p 1meg
rhold_n common top_n 1meg
xarray_p1 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_p2 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_p3 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_p4 top_p 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_n1 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_n2 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_n3 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xarray_n4 top_n 0 sky130_fd_pr__cap_mim_m3_1 w=36 l=36

* split group, 64 units of 2 x 2 um a side, drawn as four plates of the same area
xgroup_p1 lsb_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_p2 lsb_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_p3 lsb_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_p4 lsb_p 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_n1 lsb_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_n2 lsb_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_n3 lsb_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
xgroup_n4 lsb_n 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5

xsplit top_p top_n lsb_p lsb_n split vdd 0 split_switch

.control
set num_threads=1
save vdd split xsplit.join xsplit.join_b xsplit.short xsplit.short_b
tran 0.05n 800n

* thresholds of this corner
meas tran supply_v avg v(vdd) from=10n to=90n
let half = 0.5 * supply_v
let low = 0.1 * supply_v
let high = 0.9 * supply_v

* second hold edge
meas tran hold_edge when v(split)=$&half fall=2
meas tran short_n_off when v(xsplit.short)=$&low fall=2
meas tran short_p_off when v(xsplit.short_b)=$&high rise=2
let short_off = max(short_n_off, short_p_off)
meas tran join_n_on when v(xsplit.join)=$&low rise=2
meas tran join_p_on when v(xsplit.join_b)=$&high fall=2
meas tran join_full when v(xsplit.join)=$&high rise=2
let join_on = min(join_n_on, join_p_on)
let short_off_ns = 1e9 * (short_off - hold_edge)
let join_on_ns = 1e9 * (join_on - hold_edge)
let join_full_ns = 1e9 * (join_full - hold_edge)
let hold_join_gap_ns = 1e9 * (join_on - short_off)
print short_off_ns join_on_ns join_full_ns hold_join_gap_ns

* second split edge
meas tran split_edge when v(split)=$&half rise=2
meas tran join_n_off when v(xsplit.join)=$&low fall=2
meas tran join_p_off when v(xsplit.join_b)=$&high rise=2
meas tran short_n_on when v(xsplit.short)=$&low rise=2
meas tran short_p_on when v(xsplit.short_b)=$&high fall=2
let short_on = min(short_n_on, short_p_on)
let join_off = max(join_n_off, join_p_off)
let split_join_off_ns = 1e9 * (join_off - split_edge)
let track_gap_ns = 1e9 * (short_on - join_off)
print split_join_off_ns track_gap_ns
.endc

.end
