split switch bench

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* differential input of +1.0 V through the source resistance
vinp inp_source 0 1.1
vinn inn_source 0 0.1
rinp inp_source inp 2k
rinn inn_source inn 2k

* sample and split through kit cells, hold edges at 400 ns and 1200 ns
* Split rises half a clock period ahead of the tracking edge at 800 ns, on the
* falling edge that starts the bit 0 decision, as the controller raises it.
vcontrol control 0 pwl(0 0 20n 0 21n {vdd} 400n {vdd} 401n 0
+ 800n 0 801n {vdd} 1200n {vdd} 1201n 0)
vsplit_control split_control 0 pwl(0 0 20n 0 21n {vdd} 400n {vdd} 401n 0
+ 716.7n 0 717.7n {vdd} 1200n {vdd} 1201n 0)
xsample_buffer control 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsample_inverter control 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2
xsplit_buffer split_control 0 0 vdd vdd split sky130_fd_sc_hd__buf_2

* sar core front end at mid-code
xsample_p inp top_p sample sample_b vdd 0 sampler
xsample_n inn top_n sample sample_b vdd 0 sampler
xdac_p top_p lsb_p vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 vref vdd 0 cdac
xdac_n top_n lsb_n 0 vdd vdd vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0 0 0 bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 vref vdd 0 cdac
xsplit top_p top_n lsb_p lsb_n split vdd 0 split_switch
cw_top_p top_p 0 128f $ comparator input and the sar_core route
cw_top_n top_n 0 128f $ comparator input and the sar_core route
cw_lsb_p lsb_p 0 3f $ LSB strap and 30 um of met3 to the split switch
cw_lsb_n lsb_n 0 3f $ LSB strap and 30 um of met3 to the split switch

.control
save sample split top_p top_n lsb_p lsb_n xsample_p.gate xsplit.join xsplit.join_b xsplit.short xsplit.short_b
tran 0.05n 1300n

* thresholds of this corner
meas tran supply avg v(sample) from=300n to=390n
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply

* hold edge, second conversion
meas tran hold_edge when v(sample)=$&half fall=2
let gate_drive = v(xsample_p.gate) - v(top_p)
meas tran sampler_open when gate_drive=0 fall=2
meas tran short_n_off when v(xsplit.short)=$&low fall=2
meas tran short_p_off when v(xsplit.short_b)=$&high rise=2
let short_off = max(short_n_off, short_p_off)
meas tran join_n_on when v(xsplit.join)=$&low rise=2
meas tran join_p_on when v(xsplit.join_b)=$&high fall=2
meas tran join_full when v(xsplit.join)=$&high rise=2
let join_on = min(join_n_on, join_p_on)
let sampler_open_ns = 1e9 * (sampler_open - hold_edge)
let short_off_ns = 1e9 * (short_off - hold_edge)
let join_on_ns = 1e9 * (join_on - hold_edge)
let join_full_ns = 1e9 * (join_full - hold_edge)
let hold_short_gap_ns = 1e9 * (short_off - sampler_open)
let hold_join_gap_ns = 1e9 * (join_on - short_off)
print sampler_open_ns short_off_ns join_on_ns join_full_ns hold_short_gap_ns hold_join_gap_ns

* split edge ahead of tracking
meas tran split_edge when v(split)=$&half rise=2
meas tran track_edge when v(sample)=$&half rise=2
meas tran join_n_off when v(xsplit.join)=$&low fall=2
meas tran join_p_off when v(xsplit.join_b)=$&high rise=2
meas tran short_n_on when v(xsplit.short)=$&low rise=2
meas tran short_p_on when v(xsplit.short_b)=$&high fall=2
let short_on = min(short_n_on, short_p_on)
meas tran short_n_full when v(xsplit.short)=$&high rise=2
meas tran short_p_full when v(xsplit.short_b)=$&low fall=2
let short_full = max(short_n_full, short_p_full)
let join_off = max(join_n_off, join_p_off)
let split_join_off_ns = 1e9 * (join_off - split_edge)
let track_gap_ns = 1e9 * (short_on - join_off)
let track_lead_ns = 1e9 * (track_edge - short_full)
print split_join_off_ns track_gap_ns track_lead_ns

* differential charge kept by the join
let difference = v(top_p) - v(top_n)
meas tran held_v find difference at=$&short_off
meas tran joined_v find difference at=1280n
let split_ratio = joined_v / held_v
print held_v joined_v split_ratio

* common mode of the joined plates
let common = 0.5 * (v(top_p) + v(top_n))
meas tran joined_common_v find common at=1280n
print joined_common_v
.endc

.end
