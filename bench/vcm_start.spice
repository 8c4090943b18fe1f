Start of the merged-capacitor search from a discharged vcm bus

* timing
.param period = {1/6e6}
.param first_cycle = {16.5*period} $ clock edge that starts the first conversion, after the five pumps
.param frame = {12*period}
.csparam stop_time = {first_cycle + 4*frame + 1.9*period}
.csparam lsb_trial = {first_cycle + 10.5*period - 2e-9}
.csparam last_trial = {first_cycle + 11.5*period - 2e-9}
.csparam settled_trial = {first_cycle + 3*frame + 10.5*period - 2e-9}
.csparam first_hold = {first_cycle + 2*period}

* input of +0.45 V at 0.6 V common mode through the source resistance
vinp inp_source 0 0.825
vinn inn_source 0 0.375
rinp inp_source inp 2k
rinn inn_source inn 2k

.include "$ROOT/bench/converter.spice"
.param mode = 1

* Start the bus and the top plates empty, as at power-up.
.ic v(xcore.vcm)=0 v(xcore.top_p)=0 v(xcore.top_n)=0 v(xcore.lsb_p)=0 v(xcore.lsb_n)=0

.control
save done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ xcore.top_p xcore.top_n xcore.vcm
tran 2n $&stop_time

* common mode of the top plates at the first conversion's LSB trials
let common = (v(xcore.top_p) + v(xcore.top_n)) / 2
meas tran common_bit1 find common at=$&lsb_trial
meas tran common_bit0 find common at=$&last_trial
meas tran common_settled find common at=$&settled_trial
let first_common_error_mv = 1000 * max(abs(common_bit1 - 0.6), abs(common_bit0 - 0.6))
let settled_common_error_mv = 1000 * abs(common_settled - 0.6)
meas tran vcm_first_hold find v(xcore.vcm) at=$&first_hold

* first code against the fourth, once the bus has settled
let code_value = 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6)
+ + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
meas tran first_code find code_value when v(done)=0.5 fall=1
meas tran settled_code find code_value when v(done)=0.5 fall=4
let first_code_error_lsb = abs(first_code - settled_code)
print first_common_error_mv settled_common_error_mv vcm_first_hold first_code settled_code first_code_error_lsb
.endc

.end
