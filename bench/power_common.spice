* Power bench, shared by the decks of both modes
* The including deck sets mode and includes the converter and the kit-cell controller.

* KLU runs the kit-cell controller about a fifth faster than the default
* solver here; this bench runs no .noise, which KLU breaks.
.options klu

* timing
.param period = {1/6e6}

* Mode 1 pumps the vcm bus for ten cycles before its first track phase.
.csparam pump_time = {10*mode*period}
.csparam stop_time = {5.4e-6 + 10*mode*period}

* supplies and bias
* The converter and its controller draw from vsupply alone, and the bench's
* own drivers from vbench, so that only the IP's power is counted.
vsupply vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10
ibias_feed vdd ibias 1u

* input of +0.3 V through the source resistance
vinp inp_source 0 {0.6+0.15}
vinn inn_source 0 {0.6-0.15}
rinp inp_source inp 2k
rinn inn_source inn 2k

* clock and reset
vclock clock_source 0 PULSE(0 {vdd} {0.5*period-0.5e-9} 1n 1n {0.5*period-1e-9} {period})
xclock clock_source 0 0 vdd_bench vdd_bench clk sky130_fd_sc_hd__buf_2
vreset reset_source 0 PWL(0 0 {2.25*period} 0 {2.25*period+1e-9} {vdd})
xreset reset_source 0 0 vdd_bench vdd_bench rst_n sky130_fd_sc_hd__buf_2
vmode mode_source 0 {mode*vdd}
xmode mode_source 0 0 vdd_bench vdd_bench mode sky130_fd_sc_hd__buf_2

* clock phases of the IP
xlatch_clock clk 0 0 vdd vdd clk_b sky130_fd_sc_hd__inv_2
xinvert_sample sample 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2

* converter
xcore inp inn vref ibias sample sample_b split clk_b rst_n
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ decp decn vdd 0 sar_core
xload_decn decn 0 0 vdd_bench vdd_bench decn_load sky130_fd_sc_hd__buf_2

* controller as kit cells
xcontrol clk rst_n decp mode sample split
+ dp9 dp8 dp7 dp6 dp5 dp4 dp3 dp2 dp1 dp0
+ dn9 dn8 dn7 dn6 dn5 dn4 dn3 dn2 dn1 dn0
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ done vdd 0 sar_ctrl

.control
save vdd vref_source vsupply#branch vreference#branch sample done
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
* Keep the step at 0.25 ns, because at 0.5 ns and above the kit cells and the
* latch resolve the late bits wrongly and the code drifts by up to 13 LSB.
tran 0.25n $&stop_time

* Average over two whole conversions, from the first track phase
let supply_level = v(vdd)
let half = supply_level[0]/2
meas tran first_rise when v(sample)=$&half rise=1
let start = first_rise + pump_time
meas tran stop when v(done)=$&half rise=2
meas tran supply_current avg vsupply#branch from=$&start to=$&stop
meas tran reference_current avg vreference#branch from=$&start to=$&stop
let reference_level = v(vref_source)
let vref_uw = -reference_current*reference_level[0]*1e6
let supply_uw = -supply_current*supply_level[0]*1e6
let total_uw = vref_uw + supply_uw
print total_uw vref_uw supply_uw

* Check that the cells convert, +0.3 V gives code 634 in the conversion bench at tt
let code_value = (512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6) + 32*v(code5)
+ + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / supply_level[0]
meas tran second_code find code_value when v(done)=$&half fall=2
print second_code
.endc
