DC conversion of sar_core with the controller in d_cosim

* timing
.param period = {1/6e6}
.param first_cycle = {(6.5 + 10*mode)*period} $ clock edge that starts the first conversion, after the pumps in mode 1
.param frame = {12*period}
.param ramp = 5e-9
* Step the input 30 ns after the falling edge of cycle 11, once bit 0 is
* latched, so that no decision sees it move and the next tracking sees it settled.
.func switch(n) {first_cycle + n*frame - 0.5*period + 30e-9}
.csparam stop_time = {first_cycle + 11*frame + 1.9*period}

* differential inputs
.param input1 = -1.05
.param input2 = -0.75
.param input3 = -0.45
.param input4 = -0.15
.param input5 = 0.15
.param input6 = 0.45
.param input7 = 0.75
.param input8 = 1.05
.param input9 = 0.3
.param input10 = 1.19
.param input11 = -1.19

* inputs through the source resistance
vinp inp_source 0 PWL(0 {0.6+input1/2}
+ {switch(1)} {0.6+input1/2} {switch(1)+ramp} {0.6+input2/2}
+ {switch(2)} {0.6+input2/2} {switch(2)+ramp} {0.6+input3/2}
+ {switch(3)} {0.6+input3/2} {switch(3)+ramp} {0.6+input4/2}
+ {switch(4)} {0.6+input4/2} {switch(4)+ramp} {0.6+input5/2}
+ {switch(5)} {0.6+input5/2} {switch(5)+ramp} {0.6+input6/2}
+ {switch(6)} {0.6+input6/2} {switch(6)+ramp} {0.6+input7/2}
+ {switch(7)} {0.6+input7/2} {switch(7)+ramp} {0.6+input8/2}
+ {switch(8)} {0.6+input8/2} {switch(8)+ramp} {0.6+input9/2}
+ {switch(9)} {0.6+input9/2} {switch(9)+ramp} {0.6+input10/2}
+ {switch(10)} {0.6+input10/2} {switch(10)+ramp} {0.6+input11/2})
vinn inn_source 0 PWL(0 {0.6-input1/2}
+ {switch(1)} {0.6-input1/2} {switch(1)+ramp} {0.6-input2/2}
+ {switch(2)} {0.6-input2/2} {switch(2)+ramp} {0.6-input3/2}
+ {switch(3)} {0.6-input3/2} {switch(3)+ramp} {0.6-input4/2}
+ {switch(4)} {0.6-input4/2} {switch(4)+ramp} {0.6-input5/2}
+ {switch(5)} {0.6-input5/2} {switch(5)+ramp} {0.6-input6/2}
+ {switch(6)} {0.6-input6/2} {switch(6)+ramp} {0.6-input7/2}
+ {switch(7)} {0.6-input7/2} {switch(7)+ramp} {0.6-input8/2}
+ {switch(8)} {0.6-input8/2} {switch(8)+ramp} {0.6-input9/2}
+ {switch(9)} {0.6-input9/2} {switch(9)+ramp} {0.6-input10/2}
+ {switch(10)} {0.6-input10/2} {switch(10)+ramp} {0.6-input11/2})
rinp inp_source inp 2k
rinn inn_source inn 2k

.include "$ROOT/bench/converter.spice"

* unit capacitance of the corner in fF, read back from the kit for the energy figures
vunit unit 0 {1e15 * sw_cap_mim_ca * (2 + 1e6 * sw_cap_mim_dw) ** 2}

.control
save done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
+ vdd split sample unit vref_source vreference#branch xcore.vcm xcore.top_p xcore.top_n xcore.lsb_p xcore.lsb_n
+ xcore.xsplit.early xcore.xsplit.early_b xcore.xsplit.early_slow xcore.xsplit.join xcore.xsplit.join_b xcore.xsplit.join_stack xcore.xsplit.late xcore.xsplit.late_b xcore.xsplit.late_slow xcore.xsplit.short xcore.xsplit.short_b xcore.xsplit.short_stack
tran 2n $&stop_time

* Take each code on the falling edge of done, a full cycle after it changed
let code_value = 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6)
+ + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
meas tran code1 find code_value when v(done)=0.5 fall=1
meas tran code2 find code_value when v(done)=0.5 fall=2
meas tran code3 find code_value when v(done)=0.5 fall=3
meas tran code4 find code_value when v(done)=0.5 fall=4
meas tran code5 find code_value when v(done)=0.5 fall=5
meas tran code6 find code_value when v(done)=0.5 fall=6
meas tran code7 find code_value when v(done)=0.5 fall=7
meas tran code8 find code_value when v(done)=0.5 fall=8
meas tran code9 find code_value when v(done)=0.5 fall=9
meas tran code10 find code_value when v(done)=0.5 fall=10
meas tran code11 find code_value when v(done)=0.5 fall=11

* Write the codes for the fit
print code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 code11 > codes.txt

* reference charge of the eight DC conversions
* Integrate from the hold edge of the first conversion to that of the ninth, so
* that each conversion counts its own decisions and its return to the track state.
let supply = v(vdd)
let half = supply[0] / 2
meas tran energy_start when v(sample)=$&half fall=1
meas tran energy_stop when v(sample)=$&half fall=9
meas tran reference_charge integ vreference#branch from=$&energy_start to=$&energy_stop
let reference_charge_pc = -reference_charge * 1e12 / 8
let unit_ff = v(unit)[0]
let reference_level = v(vref_source)
let reference_v = reference_level[0]
meas tran vcm_first find v(xcore.vcm) at=$&energy_start
print reference_charge_pc unit_ff reference_v vcm_first

* worst terminal pair of the split switch
* Take every pair of terminals of every device in the split switch, except vdd
* against vss, over the eleven conversions and their tracking edges. The run up
* to 1.2 us is left out, because the cosimulation sets the reset state of the
* register only at the first clock edge (84 ns), a DAC step that the core never
* sees, and the top plates float from it until the first tracking phase (1083 ns).
let running = time ge 1.2u
let pair = vector(65)
let pair[0] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.early_slow)) * running)
let pair[1] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.join)) * running)
let pair[2] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.join_stack)) * running)
let pair[3] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.late_b)) * running)
let pair[4] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.short_b)) * running)
let pair[5] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.short_stack)) * running)
let pair[6] = vecmax(abs(v(xcore.xsplit.early) - v(vdd)) * running)
let pair[7] = vecmax(abs(v(xcore.xsplit.early)) * running)
let pair[8] = vecmax(abs(v(xcore.xsplit.early_b) - v(xcore.xsplit.early_slow)) * running)
let pair[9] = vecmax(abs(v(xcore.xsplit.early_b) - v(split)) * running)
let pair[10] = vecmax(abs(v(xcore.xsplit.early_b) - v(vdd)) * running)
let pair[11] = vecmax(abs(v(xcore.xsplit.early_b)) * running)
let pair[12] = vecmax(abs(v(xcore.xsplit.early_slow) - v(vdd)) * running)
let pair[13] = vecmax(abs(v(xcore.xsplit.early_slow)) * running)
let pair[14] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.xsplit.join_b)) * running)
let pair[15] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.xsplit.join_stack)) * running)
let pair[16] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.xsplit.late)) * running)
let pair[17] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.lsb_n)) * running)
let pair[18] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.lsb_p)) * running)
let pair[19] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.top_n)) * running)
let pair[20] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.top_p)) * running)
let pair[21] = vecmax(abs(v(xcore.xsplit.join) - v(vdd)) * running)
let pair[22] = vecmax(abs(v(xcore.xsplit.join)) * running)
let pair[23] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.lsb_n)) * running)
let pair[24] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.lsb_p)) * running)
let pair[25] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.top_n)) * running)
let pair[26] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.top_p)) * running)
let pair[27] = vecmax(abs(v(xcore.xsplit.join_b) - v(vdd)) * running)
let pair[28] = vecmax(abs(v(xcore.xsplit.join_b)) * running)
let pair[29] = vecmax(abs(v(xcore.xsplit.join_stack) - v(xcore.xsplit.late)) * running)
let pair[30] = vecmax(abs(v(xcore.xsplit.join_stack) - v(vdd)) * running)
let pair[31] = vecmax(abs(v(xcore.xsplit.late) - v(xcore.xsplit.late_slow)) * running)
let pair[32] = vecmax(abs(v(xcore.xsplit.late) - v(xcore.xsplit.short_b)) * running)
let pair[33] = vecmax(abs(v(xcore.xsplit.late) - v(xcore.xsplit.short_stack)) * running)
let pair[34] = vecmax(abs(v(xcore.xsplit.late) - v(vdd)) * running)
let pair[35] = vecmax(abs(v(xcore.xsplit.late)) * running)
let pair[36] = vecmax(abs(v(xcore.xsplit.late_b) - v(xcore.xsplit.late_slow)) * running)
let pair[37] = vecmax(abs(v(xcore.xsplit.late_b) - v(vdd)) * running)
let pair[38] = vecmax(abs(v(xcore.xsplit.late_b)) * running)
let pair[39] = vecmax(abs(v(xcore.xsplit.late_slow) - v(vdd)) * running)
let pair[40] = vecmax(abs(v(xcore.xsplit.late_slow)) * running)
let pair[41] = vecmax(abs(v(xcore.lsb_n) - v(xcore.lsb_p)) * running)
let pair[42] = vecmax(abs(v(xcore.lsb_n) - v(xcore.xsplit.short)) * running)
let pair[43] = vecmax(abs(v(xcore.lsb_n) - v(xcore.xsplit.short_b)) * running)
let pair[44] = vecmax(abs(v(xcore.lsb_n) - v(xcore.top_n)) * running)
let pair[45] = vecmax(abs(v(xcore.lsb_n) - v(vdd)) * running)
let pair[46] = vecmax(abs(v(xcore.lsb_n)) * running)
let pair[47] = vecmax(abs(v(xcore.lsb_p) - v(xcore.xsplit.short)) * running)
let pair[48] = vecmax(abs(v(xcore.lsb_p) - v(xcore.xsplit.short_b)) * running)
let pair[49] = vecmax(abs(v(xcore.lsb_p) - v(xcore.top_p)) * running)
let pair[50] = vecmax(abs(v(xcore.lsb_p) - v(vdd)) * running)
let pair[51] = vecmax(abs(v(xcore.lsb_p)) * running)
let pair[52] = vecmax(abs(v(xcore.xsplit.short) - v(xcore.xsplit.short_b)) * running)
let pair[53] = vecmax(abs(v(xcore.xsplit.short) - v(vdd)) * running)
let pair[54] = vecmax(abs(v(xcore.xsplit.short)) * running)
let pair[55] = vecmax(abs(v(xcore.xsplit.short_b) - v(xcore.xsplit.short_stack)) * running)
let pair[56] = vecmax(abs(v(xcore.xsplit.short_b) - v(vdd)) * running)
let pair[57] = vecmax(abs(v(xcore.xsplit.short_b)) * running)
let pair[58] = vecmax(abs(v(xcore.xsplit.short_stack)) * running)
let pair[59] = vecmax(abs(v(split) - v(vdd)) * running)
let pair[60] = vecmax(abs(v(split)) * running)
let pair[61] = vecmax(abs(v(xcore.top_n) - v(vdd)) * running)
let pair[62] = vecmax(abs(v(xcore.top_n)) * running)
let pair[63] = vecmax(abs(v(xcore.top_p) - v(vdd)) * running)
let pair[64] = vecmax(abs(v(xcore.top_p)) * running)
let split_stress_v = vecmax(pair)
let split_stress_ratio = split_stress_v / supply[0]

* name the worst pair by its index above
let split_stress_pair = 0
let index = 1
while index < length(pair)
  if pair[index] > pair[split_stress_pair]
    let split_stress_pair = index
  end
  let index = index + 1
end
print split_stress_v split_stress_ratio split_stress_pair
.endc

.end
