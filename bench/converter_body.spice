* converter core, controller and its drivers
* The deck that includes it defines period and drives vdd, vref_source, ibias,
* reset_source, inp and inn.

* switching mode, 0 for the conventional search and 1 for the merged-capacitor one
.param mode = 0

.include "$ROOT/circuit/sar_core.spice"

* reference source resistance
rreference vref_source vref 10

* clock and mode
vclock clock_source 0 PULSE(0 {vdd} {0.5*period-0.5e-9} 1n 1n {0.5*period-1e-9} {period})
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
xlatch_clock clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
vmode mode_source 0 {mode*vdd}

* converter
xcore inp inn vref ibias sample sample_b split clk_b reset_source
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ decp decn vdd 0 sar_core

* decision loads
xload_decp decp 0 0 vdd vdd comp sky130_fd_sc_hd__buf_2
xload_decn decn 0 0 vdd vdd decn_load sky130_fd_sc_hd__buf_2

* controller
* Input vector {clk, rst_n, mode, comp} and output vector
* {sample, split, dp[9:0], share[9:1], code[9:0], done}, most significant bit first.
aread [clk reset_source mode_source comp] [digital_clk digital_rst_n digital_mode digital_comp] bridge_in
acontrol [digital_clk digital_rst_n digital_mode digital_comp]
+ [digital_sample digital_split
+ digital_dp9 digital_dp8 digital_dp7 digital_dp6 digital_dp5
+ digital_dp4 digital_dp3 digital_dp2 digital_dp1 digital_dp0
+ digital_share9 digital_share8 digital_share7 digital_share6 digital_share5
+ digital_share4 digital_share3 digital_share2 digital_share1
+ digital_code9 digital_code8 digital_code7 digital_code6 digital_code5
+ digital_code4 digital_code3 digital_code2 digital_code1 digital_code0
+ digital_done] controller
.model controller d_cosim simulation="$ROOT/build/sar_ctrl_cosim.so"
.model bridge_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd})

* controller outputs to the core
* Each dn bit is made from its dp bit by a kit inverter, as in the synthesised
* controller, because the cosimulation shim reads at most 32 output bits.
adrive [digital_sample digital_split
+ digital_dp9 digital_dp8 digital_dp7 digital_dp6 digital_dp5
+ digital_dp4 digital_dp3 digital_dp2 digital_dp1 digital_dp0
+ digital_share9 digital_share8 digital_share7 digital_share6 digital_share5
+ digital_share4 digital_share3 digital_share2 digital_share1]
+ [sample_drive split_drive
+ dp9_drive dp8_drive dp7_drive dp6_drive dp5_drive
+ dp4_drive dp3_drive dp2_drive dp1_drive dp0_drive
+ share9_drive share8_drive share7_drive share6_drive share5_drive
+ share4_drive share3_drive share2_drive share1_drive] bridge_out
.model bridge_out dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
xbuffer_sample sample_drive 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xinvert_sample sample_drive 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2
xbuffer_split split_drive 0 0 vdd vdd split sky130_fd_sc_hd__buf_2
xbuffer_dp9 dp9_drive 0 0 vdd vdd dp9 sky130_fd_sc_hd__buf_2
xbuffer_dp8 dp8_drive 0 0 vdd vdd dp8 sky130_fd_sc_hd__buf_2
xbuffer_dp7 dp7_drive 0 0 vdd vdd dp7 sky130_fd_sc_hd__buf_2
xbuffer_dp6 dp6_drive 0 0 vdd vdd dp6 sky130_fd_sc_hd__buf_2
xbuffer_dp5 dp5_drive 0 0 vdd vdd dp5 sky130_fd_sc_hd__buf_2
xbuffer_dp4 dp4_drive 0 0 vdd vdd dp4 sky130_fd_sc_hd__buf_2
xbuffer_dp3 dp3_drive 0 0 vdd vdd dp3 sky130_fd_sc_hd__buf_2
xbuffer_dp2 dp2_drive 0 0 vdd vdd dp2 sky130_fd_sc_hd__buf_2
xbuffer_dp1 dp1_drive 0 0 vdd vdd dp1 sky130_fd_sc_hd__buf_2
xbuffer_dp0 dp0_drive 0 0 vdd vdd dp0 sky130_fd_sc_hd__buf_2
xinvert_dn9 dp9_drive 0 0 vdd vdd dn9 sky130_fd_sc_hd__inv_2
xinvert_dn8 dp8_drive 0 0 vdd vdd dn8 sky130_fd_sc_hd__inv_2
xinvert_dn7 dp7_drive 0 0 vdd vdd dn7 sky130_fd_sc_hd__inv_2
xinvert_dn6 dp6_drive 0 0 vdd vdd dn6 sky130_fd_sc_hd__inv_2
xinvert_dn5 dp5_drive 0 0 vdd vdd dn5 sky130_fd_sc_hd__inv_2
xinvert_dn4 dp4_drive 0 0 vdd vdd dn4 sky130_fd_sc_hd__inv_2
xinvert_dn3 dp3_drive 0 0 vdd vdd dn3 sky130_fd_sc_hd__inv_2
xinvert_dn2 dp2_drive 0 0 vdd vdd dn2 sky130_fd_sc_hd__inv_2
xinvert_dn1 dp1_drive 0 0 vdd vdd dn1 sky130_fd_sc_hd__inv_2
xinvert_dn0 dp0_drive 0 0 vdd vdd dn0 sky130_fd_sc_hd__inv_2
xbuffer_share9 share9_drive 0 0 vdd vdd share9 sky130_fd_sc_hd__buf_2
xbuffer_share8 share8_drive 0 0 vdd vdd share8 sky130_fd_sc_hd__buf_2
xbuffer_share7 share7_drive 0 0 vdd vdd share7 sky130_fd_sc_hd__buf_2
xbuffer_share6 share6_drive 0 0 vdd vdd share6 sky130_fd_sc_hd__buf_2
xbuffer_share5 share5_drive 0 0 vdd vdd share5 sky130_fd_sc_hd__buf_2
xbuffer_share4 share4_drive 0 0 vdd vdd share4 sky130_fd_sc_hd__buf_2
xbuffer_share3 share3_drive 0 0 vdd vdd share3 sky130_fd_sc_hd__buf_2
xbuffer_share2 share2_drive 0 0 vdd vdd share2 sky130_fd_sc_hd__buf_2
xbuffer_share1 share1_drive 0 0 vdd vdd share1 sky130_fd_sc_hd__buf_2

* code and strobe for measurement
aread_code [digital_code9 digital_code8 digital_code7 digital_code6 digital_code5
+ digital_code4 digital_code3 digital_code2 digital_code1 digital_code0 digital_done]
+ [code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 done] bridge_unit
.model bridge_unit dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
