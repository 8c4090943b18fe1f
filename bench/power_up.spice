First code after a supply ramp from 0 V

* timing
.param period = {1/6e6}
.param supply_ramp = 20e-6
* Release reset 400 ns after the ramp, which lies between rising clock edges for both ramps of the rows.
.param release = {supply_ramp + 400e-9}
.csparam stop_time = {release + (43 + 10*mode)*period} $ a period past the third done

* supplies, reference and bias, ramped together from 0 V
vsupply vdd 0 PWL(0 0 {supply_ramp} {vdd})
vreference vref_source 0 PWL(0 0 {supply_ramp} {vref})
ibias_feed vdd ibias PWL(0 0 {supply_ramp} 1u)

* reset held low through the ramp
vreset reset_source 0 PWL(0 0 {release} 0 {release+1e-9} {vdd})

* input of +0.45 V at 0.6 V common mode through the source resistance
vinp inp_source 0 0.825
vinn inn_source 0 0.375
rinp inp_source inp 2k
rinn inn_source inn 2k

.include "$ROOT/bench/converter_body.spice"

.control
save done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 2n $&stop_time

* first code after release against the third
let code_value = 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6)
+ + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
meas tran first_code find code_value when v(done)=0.5 fall=1
meas tran second_code find code_value when v(done)=0.5 fall=2
meas tran settled_code find code_value when v(done)=0.5 fall=3
let first_code_error_lsb = abs(first_code - settled_code)
print first_code second_code settled_code first_code_error_lsb
.endc

.end
