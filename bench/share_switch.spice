Idle current and level of the vcm bus

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
* The high plates have a supply of their own, so that only the share switch draws from vref.
vplate plate_high 0 {vref}

* plates as a conversion leaves them, through kit buffers
* Bit 9 has its P plate at vss and its N plate at VREF, the lighter bits the opposite,
* which puts the most off-state leakage of the share devices on the bus.
xlow_p9 0 0 0 vdd vdd bottom_p9 sky130_fd_sc_hd__buf_2
xhigh_n9 plate_high 0 0 plate_high plate_high bottom_n9 sky130_fd_sc_hd__buf_2
xhigh_p8 plate_high 0 0 plate_high plate_high bottom_p8 sky130_fd_sc_hd__buf_2
xlow_n8 0 0 0 vdd vdd bottom_n8 sky130_fd_sc_hd__buf_2
xhigh_p7 plate_high 0 0 plate_high plate_high bottom_p7 sky130_fd_sc_hd__buf_2
xlow_n7 0 0 0 vdd vdd bottom_n7 sky130_fd_sc_hd__buf_2
xhigh_p6 plate_high 0 0 plate_high plate_high bottom_p6 sky130_fd_sc_hd__buf_2
xlow_n6 0 0 0 vdd vdd bottom_n6 sky130_fd_sc_hd__buf_2
xhigh_p5 plate_high 0 0 plate_high plate_high bottom_p5 sky130_fd_sc_hd__buf_2
xlow_n5 0 0 0 vdd vdd bottom_n5 sky130_fd_sc_hd__buf_2
xhigh_p4 plate_high 0 0 plate_high plate_high bottom_p4 sky130_fd_sc_hd__buf_2
xlow_n4 0 0 0 vdd vdd bottom_n4 sky130_fd_sc_hd__buf_2
xhigh_p3 plate_high 0 0 plate_high plate_high bottom_p3 sky130_fd_sc_hd__buf_2
xlow_n3 0 0 0 vdd vdd bottom_n3 sky130_fd_sc_hd__buf_2
xhigh_p2 plate_high 0 0 plate_high plate_high bottom_p2 sky130_fd_sc_hd__buf_2
xlow_n2 0 0 0 vdd vdd bottom_n2 sky130_fd_sc_hd__buf_2
xhigh_p1 plate_high 0 0 plate_high plate_high bottom_p1 sky130_fd_sc_hd__buf_2
xlow_n1 0 0 0 vdd vdd bottom_n1 sky130_fd_sc_hd__buf_2

* device under test with every share line low, out of reset
xdut bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1
+ bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1
+ 0 0 0 0 0 0 0 0 0 vdd vcm vref vdd 0 share_switch

.control
save vreference#branch vcm vref_source
tran 2n 1u

* Take the current from a transient, once the buffers have settled
meas tran reference_current avg vreference#branch from=0.8u to=1u
meas tran vcm_level avg v(vcm) from=0.8u to=1u
let divider_current_na = -reference_current * 1e9
let reference_level = v(vref_source)
let vcm_error_mv = 1000 * (vcm_level - reference_level[0] / 2)
print divider_current_na vcm_error_mv
.endc

.end
