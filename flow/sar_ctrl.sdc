# SAR controller constraints

# clock
# Port delays count from the clk pin rather than from the controller's clock
# tree, because the comparator takes its clock from the same pin.
set period [expr {1000.0 / 6.0}]
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.10 [get_clocks clk]
set_clock_transition 0.15 [get_clocks clk]

# derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers
# The SR latch behind comp is a pair of cross-coupled gates with 1 um devices,
# about the strength of a nand2_1.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n mode}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports comp]

# loads
# Each DAC bit drives the gates of its bottom-plate inverter (66 fF for bit 9 and
# 4.2 fF for bits 5 to 0 from a gate-charge run at tt) and about 100 um of route
# to the array edge. share[k] is given the load of dp[k], because it gates the
# let-go devices of the same driver as well as the two share switches of bit k.
set_load 0.080 [get_ports {dp[9] dn[9]}]
set_load 0.050 [get_ports {dp[8] dn[8]}]
set_load 0.035 [get_ports {dp[7] dn[7]}]
set_load 0.025 [get_ports {dp[6] dn[6]}]
set_load 0.020 [get_ports {dp[5] dp[4] dp[3] dp[2] dp[1] dp[0]}]
set_load 0.020 [get_ports {dn[5] dn[4] dn[3] dn[2] dn[1] dn[0]}]
set_load 0.080 [get_ports {share[9]}]
set_load 0.050 [get_ports {share[8]}]
set_load 0.035 [get_ports {share[7]}]
set_load 0.025 [get_ports {share[6]}]
set_load 0.020 [get_ports {share[5] share[4] share[3] share[2] share[1]}]
set_load 0.025 [get_ports sample]
set_load 0.005 [get_ports split]
set_load 0.020 [get_ports {code[*] done}]

# comparator decision
# The latch decides within 20 ns of the falling edge, and the SR latch holds
# the previous decision until then.
set_input_delay -clock clk -clock_fall -max 20.0 [get_ports comp]
set_input_delay -clock clk -clock_fall -min 0.0 [get_ports comp]

# DAC and sampler
# The DAC needs 40 ns to settle before the latch decides on the falling edge,
# and the top plates must stay still for the 20 ns that the decision takes.
set dac_ports [get_ports {dp[*] dn[*] share[*] sample}]
set_output_delay -clock clk -clock_fall -max 40.0 $dac_ports
set_output_delay -clock clk -clock_fall -min -20.0 $dac_ports

# split switch
# split falls with sample at the hold edge, so it gets the same 40 ns. It rises
# on the falling edge of the last cycle by design, and the split switch's RC
# delay times the join's opening from there, so that edge is held only to reach
# the switch 40 ns before the next rising edge, where the LSB short must be on.
set_output_delay -clock clk -clock_fall -max 40.0 [get_ports split]
set_output_delay -clock clk -max 40.0 -add_delay [get_ports split]
set_output_delay -clock clk -min 0.0 -add_delay [get_ports split]

# code and done
# The chip's logic reads them on the next rising edge, and half the period is
# left for its route and setup.
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {code[*] done}]
set_output_delay -clock clk -min 0.0 [get_ports {code[*] done}]

# reset
# rst_n is asynchronous, so its release has no clock to be timed against. Bound
# the reset net instead, so that a release reaches every register within 5 ns.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# switching mode
# mode is quasi-static and reaches only the latch that is open while rst_n is
# low. Every register that reads the latch is held in reset while it is open, and
# mode must be steady from the assertion of rst_n until after its release, so no
# path from mode is live and none is timed. The latch's gate is rst_n, which is
# no clock, so OpenSTA lists the latch as unclocked and its data pin as
# unconstrained, and the flow script accepts those two pins of that latch alone.
set_false_path -from [get_ports mode]
