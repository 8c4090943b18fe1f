sampler start from an empty bootstrap

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10

* input in the dead band of a plain gate, through the source impedance
vsource source 0 0.9
rsource source in 2k

* four hold cycles after reset, then two tracking cycles
vcontrol control 0 pwl(0 0 666.7n 0 667.7n {vdd})
xsample_buffer control 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsample_inverter control 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2

* device under test at mid-code
xdut in top sample sample_b vdd 0 sampler
xdac top top vdd 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bottom9 bottom8 bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 vref vdd 0 cdac

* Start the bootstrap capacitor and the top plate empty, as at power-up.
.ic v(xdut.boot_top)=0 v(xdut.boot_bottom)=0 v(top)=0

.control
save v(in) v(top) v(vdd) v(xdut.boot_top) v(xdut.boot_bottom)
tran 0.5n 1000n

* bootstrap charge while holding
let boost = v(xdut.boot_top) - v(xdut.boot_bottom)
let supply = v(vdd)
let ready = 0.95 * supply[0]
meas tran boost_ready when boost=$&ready rise=1
let boost_charge_ns = boost_ready * 1e9
meas tran boost_held find boost at=666n
let boost_held_ratio = boost_held / supply[0]

* first tracking phase after reset
let error = v(in) - v(top)
meas tran first_track_error find error at=1000n
let first_track_error_uv = abs(first_track_error) * 1e6
print boost_charge_ns boost_held_ratio first_track_error_uv
.endc
.end
