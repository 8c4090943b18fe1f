Start of the merged-capacitor search from a discharged vcm bus at the ends of full scale

* timing
.param period = {1/6e6}
.param first_cycle = {16.5*period} $ clock edge that starts the first conversion, after the five pumps
.param frame = {12*period}
.csparam stop_time = {first_cycle + frame + 1.9*period}
.csparam first_track = {first_cycle}
.csparam reset_end = {2.25*period}

* input at 0.6 V common mode through the source resistance
.param input = 1.19
vinp inp_source 0 {0.6+input/2}
vinn inn_source 0 {0.6-input/2}
rinp inp_source inp 2k
rinn inn_source inn 2k

.include "$ROOT/bench/converter.spice"
.param mode = 1

* Start the bus and the top plates empty, as at power-up.
.ic v(xcore.vcm)=0 v(xcore.top_p)=0 v(xcore.top_n)=0 v(xcore.lsb_p)=0 v(xcore.lsb_n)=0

.control
set num_threads=1
save vdd split sample share9 xcore.vcm xcore.top_p xcore.top_n xcore.lsb_p xcore.lsb_n
+ xcore.xsplit.early xcore.xsplit.early_b xcore.xsplit.early_slow xcore.xsplit.join xcore.xsplit.join_b xcore.xsplit.join_stack xcore.xsplit.late xcore.xsplit.late_b xcore.xsplit.late_slow xcore.xsplit.short xcore.xsplit.short_b xcore.xsplit.short_stack

* figures of each input, kept in the const plot
setplot const
let low_by_input = vector(2)
let high_by_input = vector(2)
let stress_by_input = vector(2)
let inputs = vector(2)
let inputs[0] = 1.19
let inputs[1] = -1.19

let run = 0
while run < 2
  if run > 0
    alterparam input = -1.19
    reset
  end
  tran 2n $&stop_time

  * window from the first pump
  * Leave out the run before the first share edge, because the cosimulation sets
  * the reset state of the register only at the first clock edge (84 ns), a DAC step
  * that the core never sees, and the top plates float from it until the pumps track.
  let supply = v(vdd)
  let half = supply[0] / 2
  meas tran share_edge when v(share9)=$&half rise=1
  let pump_start = share_edge - 2e-9
  let after_start = time ge pump_start
  let pumping = after_start * (time le $&first_track)

  * lowest and highest top plate from the first pump through the first conversion
  let top_low = vecmin(v(xcore.top_p) * after_start + 10 * (1 - after_start))
  let top_low_n = vecmin(v(xcore.top_n) * after_start + 10 * (1 - after_start))
  if top_low_n < top_low
    let top_low = top_low_n
  end
  let top_high = vecmax(v(xcore.top_p) * after_start)
  let top_high_n = vecmax(v(xcore.top_n) * after_start)
  if top_high_n > top_high
    let top_high = top_high_n
  end
  let top_high_over = top_high - supply[0]
  let const.low_by_input[run] = top_low
  let const.high_by_input[run] = top_high_over

  * worst terminal pair of the split switch through the pumps
  * Take every pair of terminals of every device in the split switch, except vdd
  * against vss, as the conversion bench does.
  let pair = vector(65)
  let pair[0] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.early_slow)) * pumping)
  let pair[1] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.join)) * pumping)
  let pair[2] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.join_stack)) * pumping)
  let pair[3] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.late_b)) * pumping)
  let pair[4] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.short_b)) * pumping)
  let pair[5] = vecmax(abs(v(xcore.xsplit.early) - v(xcore.xsplit.short_stack)) * pumping)
  let pair[6] = vecmax(abs(v(xcore.xsplit.early) - v(vdd)) * pumping)
  let pair[7] = vecmax(abs(v(xcore.xsplit.early)) * pumping)
  let pair[8] = vecmax(abs(v(xcore.xsplit.early_b) - v(xcore.xsplit.early_slow)) * pumping)
  let pair[9] = vecmax(abs(v(xcore.xsplit.early_b) - v(split)) * pumping)
  let pair[10] = vecmax(abs(v(xcore.xsplit.early_b) - v(vdd)) * pumping)
  let pair[11] = vecmax(abs(v(xcore.xsplit.early_b)) * pumping)
  let pair[12] = vecmax(abs(v(xcore.xsplit.early_slow) - v(vdd)) * pumping)
  let pair[13] = vecmax(abs(v(xcore.xsplit.early_slow)) * pumping)
  let pair[14] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.xsplit.join_b)) * pumping)
  let pair[15] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.xsplit.join_stack)) * pumping)
  let pair[16] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.xsplit.late)) * pumping)
  let pair[17] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.lsb_n)) * pumping)
  let pair[18] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.lsb_p)) * pumping)
  let pair[19] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.top_n)) * pumping)
  let pair[20] = vecmax(abs(v(xcore.xsplit.join) - v(xcore.top_p)) * pumping)
  let pair[21] = vecmax(abs(v(xcore.xsplit.join) - v(vdd)) * pumping)
  let pair[22] = vecmax(abs(v(xcore.xsplit.join)) * pumping)
  let pair[23] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.lsb_n)) * pumping)
  let pair[24] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.lsb_p)) * pumping)
  let pair[25] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.top_n)) * pumping)
  let pair[26] = vecmax(abs(v(xcore.xsplit.join_b) - v(xcore.top_p)) * pumping)
  let pair[27] = vecmax(abs(v(xcore.xsplit.join_b) - v(vdd)) * pumping)
  let pair[28] = vecmax(abs(v(xcore.xsplit.join_b)) * pumping)
  let pair[29] = vecmax(abs(v(xcore.xsplit.join_stack) - v(xcore.xsplit.late)) * pumping)
  let pair[30] = vecmax(abs(v(xcore.xsplit.join_stack) - v(vdd)) * pumping)
  let pair[31] = vecmax(abs(v(xcore.xsplit.late) - v(xcore.xsplit.late_slow)) * pumping)
  let pair[32] = vecmax(abs(v(xcore.xsplit.late) - v(xcore.xsplit.short_b)) * pumping)
  let pair[33] = vecmax(abs(v(xcore.xsplit.late) - v(xcore.xsplit.short_stack)) * pumping)
  let pair[34] = vecmax(abs(v(xcore.xsplit.late) - v(vdd)) * pumping)
  let pair[35] = vecmax(abs(v(xcore.xsplit.late)) * pumping)
  let pair[36] = vecmax(abs(v(xcore.xsplit.late_b) - v(xcore.xsplit.late_slow)) * pumping)
  let pair[37] = vecmax(abs(v(xcore.xsplit.late_b) - v(vdd)) * pumping)
  let pair[38] = vecmax(abs(v(xcore.xsplit.late_b)) * pumping)
  let pair[39] = vecmax(abs(v(xcore.xsplit.late_slow) - v(vdd)) * pumping)
  let pair[40] = vecmax(abs(v(xcore.xsplit.late_slow)) * pumping)
  let pair[41] = vecmax(abs(v(xcore.lsb_n) - v(xcore.lsb_p)) * pumping)
  let pair[42] = vecmax(abs(v(xcore.lsb_n) - v(xcore.xsplit.short)) * pumping)
  let pair[43] = vecmax(abs(v(xcore.lsb_n) - v(xcore.xsplit.short_b)) * pumping)
  let pair[44] = vecmax(abs(v(xcore.lsb_n) - v(xcore.top_n)) * pumping)
  let pair[45] = vecmax(abs(v(xcore.lsb_n) - v(vdd)) * pumping)
  let pair[46] = vecmax(abs(v(xcore.lsb_n)) * pumping)
  let pair[47] = vecmax(abs(v(xcore.lsb_p) - v(xcore.xsplit.short)) * pumping)
  let pair[48] = vecmax(abs(v(xcore.lsb_p) - v(xcore.xsplit.short_b)) * pumping)
  let pair[49] = vecmax(abs(v(xcore.lsb_p) - v(xcore.top_p)) * pumping)
  let pair[50] = vecmax(abs(v(xcore.lsb_p) - v(vdd)) * pumping)
  let pair[51] = vecmax(abs(v(xcore.lsb_p)) * pumping)
  let pair[52] = vecmax(abs(v(xcore.xsplit.short) - v(xcore.xsplit.short_b)) * pumping)
  let pair[53] = vecmax(abs(v(xcore.xsplit.short) - v(vdd)) * pumping)
  let pair[54] = vecmax(abs(v(xcore.xsplit.short)) * pumping)
  let pair[55] = vecmax(abs(v(xcore.xsplit.short_b) - v(xcore.xsplit.short_stack)) * pumping)
  let pair[56] = vecmax(abs(v(xcore.xsplit.short_b) - v(vdd)) * pumping)
  let pair[57] = vecmax(abs(v(xcore.xsplit.short_b)) * pumping)
  let pair[58] = vecmax(abs(v(xcore.xsplit.short_stack)) * pumping)
  let pair[59] = vecmax(abs(v(split) - v(vdd)) * pumping)
  let pair[60] = vecmax(abs(v(split)) * pumping)
  let pair[61] = vecmax(abs(v(xcore.top_n) - v(vdd)) * pumping)
  let pair[62] = vecmax(abs(v(xcore.top_n)) * pumping)
  let pair[63] = vecmax(abs(v(xcore.top_p) - v(vdd)) * pumping)
  let pair[64] = vecmax(abs(v(xcore.top_p)) * pumping)
  let stress = vecmax(pair) / supply[0]
  let const.stress_by_input[run] = stress
  meas tran vcm_reset find v(xcore.vcm) at=$&reset_end
  meas tran vcm_pumped find v(xcore.vcm) at=$&first_track
  let level = const.inputs[run]
  echo "vcm_start_swing: input $&level V, top plates from $&top_low V to $&top_high_over V over VDD, split switch $&stress of VDD, vcm $&vcm_reset V at the end of reset and $&vcm_pumped V at the first track"
  let run = run + 1
end

* worst of the two inputs
let top_plate_low_v = vecmin(const.low_by_input)
let top_plate_high_mv = 1000 * vecmax(const.high_by_input)
let split_stress_pump_ratio = vecmax(const.stress_by_input)
print top_plate_low_v top_plate_high_mv split_stress_pump_ratio
.endc

.end
