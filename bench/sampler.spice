sampler bench

* supplies
vdd vdd 0 {vdd}
vref_source vref_source 0 {vref}
rref vref_source vref 10

* input through the source impedance
* Ron steps 0 to 1.2 V every 150 ns from 20 ns, then one pedestal level every 433 ns from 1070 ns.
* The Ron levels sit 40 mV high, so that the probe current leaves the input pin on them.
* After the MSB step, one track and hold at +1.3 V and one at -0.1 V check the stress
* beyond the input range.
vsource source 0 pwl(0 0 20n 0 25n 0.04
+ 170n 0.04 175n 0.24 320n 0.24 325n 0.44 470n 0.44 475n 0.64 620n 0.64 625n 0.84
+ 770n 0.84 775n 1.04 920n 1.04 925n 1.24 1070n 1.24 1075n 1.2
+ 1513n 1.2 1518n 0.9 1946n 0.9 1951n 0.6 2379n 0.6 2384n 0.3
+ 2812n 0.3 2817n 0 3450n 0 3455n 1.3 3883n 1.3 3888n -0.1)
rsource source in 2k

* switch clocks through kit cells
vcontrol control 0 pwl(0 0 20n 0 21n {vdd}
+ 1070n {vdd} 1071n 0 1170n 0 1171n {vdd}
+ 1503n {vdd} 1504n 0 1603n 0 1604n {vdd}
+ 1936n {vdd} 1937n 0 2036n 0 2037n {vdd}
+ 2369n {vdd} 2370n 0 2469n 0 2470n {vdd}
+ 2802n {vdd} 2803n 0 2902n 0 2903n {vdd}
+ 3235n {vdd} 3236n 0 3540n 0 3541n {vdd}
+ 3873n {vdd} 3874n 0 3973n 0 3974n {vdd}
+ 4306n {vdd} 4307n 0)
xsample_buffer control 0 0 vdd vdd sample sky130_fd_sc_hd__buf_2
xsample_inverter control 0 0 vdd vdd sample_b sky130_fd_sc_hd__inv_2

* MSB steps after the last hold, bottom plate up and then down again
vmsb msb_control 0 pwl(0 {vdd} 3300n {vdd} 3301n 0 3380n 0 3381n {vdd})
xmsb_buffer msb_control 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2

* Ron probe current, off before the first pedestal
iprobe top 0 pwl(0 0 20n 0 25n 20u 1065n 20u 1070n 0)

* unit capacitance of the corner, read back from the kit
* The side must follow the unit of circuit/cdac.spice, because cp_ff scales with it.
.param unit_side_um = 2
vunit unit 0 {1e15 * sw_cap_mim_ca * (unit_side_um + 1e6 * sw_cap_mim_dw) ** 2}

* device under test
xdut in top sample sample_b vdd 0 sampler
xdac top top d9 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 bottom9 bottom8 bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 vref vdd 0 cdac

.control
save v(source) v(in) v(top) v(d9) v(bottom9) v(unit) v(vdd)
+ v(sample) v(sample_b)
+ v(xdut.boot_bottom) v(xdut.boot_top) v(xdut.bottom_hold) v(xdut.delay) v(xdut.gate) v(xdut.guard) v(xdut.hold) v(xdut.kick) v(xdut.kick_b) v(xdut.pull) v(xdut.rail) v(xdut.stack) v(xdut.start) v(xdut.start_series)
* Tighten the step control, because at the default tolerances the pedestal moves by 3 mV with the time step.
option reltol=1e-4 trtol=1
tran 0.2n 4420n

* Ron at the end of each step
let idrop = (v(source) - v(in)) / 2k
let vdrop = v(in) - v(top)
let ron_list = vector(7)
let step = 0
foreach name 0v0 0v2 0v4 0v6 0v8 1v0 1v2
  let t_from = 155n + step * 150n
  let t_to = 168n + step * 150n
  meas tran current_avg avg idrop from=$&t_from to=$&t_to
  meas tran drop_avg avg vdrop from=$&t_from to=$&t_to
  let ron_$name = drop_avg / current_avg
  print ron_$name
  let ron_list[step] = ron_$name
  let step = step + 1
end
let ron_max_ohm = vecmax(ron_list)
let ron_spread_ohm = vecmax(ron_list) - vecmin(ron_list)
print ron_max_ohm ron_spread_ohm

* pedestal when the switch opens
let pedestal_list = vector(5)
let level_list = vector(5)
let step = 0
foreach name pedestal_1v2_mv pedestal_0v9_mv pedestal_0v6_mv pedestal_0v3_mv pedestal_0v0_mv
  let t_open = 1503n + step * 433n
  let t_before = t_open - 3n
  let t_after = t_open + 8n
  meas tran top_before find v(top) at=$&t_before
  meas tran top_after find v(top) at=$&t_after
  let $name = (top_after - top_before) * 1000
  print $name
  let pedestal_list[step] = top_after - top_before
  let level_list[step] = top_before
  let step = step + 1
end
let pedestal_gain_pct = 100 * (pedestal_list[0] - pedestal_list[4]) / (level_list[0] - level_list[4])
print pedestal_gain_pct

* MSB steps give settling and top-plate parasitic
* The falling edge is timed as well, because the drivers are sized so that it is
* never faster than the rising one.
meas tran bottom_start find v(bottom9) at=3295n
meas tran bottom_end find v(bottom9) at=3375n
meas tran top_start find v(top) at=3295n
meas tran top_end find v(top) at=3375n
meas tran top_back find v(top) at=3450n
let settle_level = top_end - bottom_end / 2048
meas tran dac_settle trig at=3300.5n targ v(top) val=$&settle_level td=3300n rise=1
let fall_level = top_back + bottom_end / 2048
meas tran dac_fall_settle trig at=3380.5n targ v(top) val=$&fall_level td=3380n fall=1
let dac_rise_settle_ns = dac_settle * 1e9
let dac_fall_settle_ns = dac_fall_settle * 1e9
let settle_pair = vector(2)
let settle_pair[0] = dac_rise_settle_ns
let settle_pair[1] = dac_fall_settle_ns
let dac_settle_ns = vecmax(settle_pair)
print dac_rise_settle_ns dac_fall_settle_ns
let cp_ratio = (bottom_end - bottom_start) / (2 * (top_end - top_start)) - 1
let cp_ff = cp_ratio * 1024 * v(unit)[0]
let dac_range_v = 1.2 / (1 + cp_ratio)
print dac_settle_ns cp_ff dac_range_v

* worst terminal pair in each span of the input
* Take every pair of terminals of every device in the sampler, transistors and
* capacitors alike, except vdd against vss. The wire estimates to vss stand for field
* oxide, so they are left out. The first pairs belong to the devices on gate, boot_top
* or pull, and the boost figures are taken over those alone. The span in_range holds
* every level from 0 to 1.2 V, and high and low the levels +1.3 V and -0.1 V.
* The input pins must stay at or above 0 V. Below it the bottom plate follows the pin
* while the rail stays near VDD, so the rail-fed devices see more than VDD at 1.5 V,
* and the low span is printed and held to no row.
let span_in_range = time le 3450n
let span_high = (time gt 3450n) and (time le 3883n)
let span_low = time gt 3883n
let supply = v(vdd)
foreach span in_range high low
  let mask = span_$span
  let pair = vector(66)
* devices on the boosted nodes
  let pair[0] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.boot_top)) * mask)
  let pair[1] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.gate)) * mask)
  let pair[2] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.guard)) * mask)
  let pair[3] = vecmax(abs(v(xdut.boot_bottom) - v(in)) * mask)
  let pair[4] = vecmax(abs(v(xdut.boot_bottom) - v(top)) * mask)
  let pair[5] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.pull)) * mask)
  let pair[6] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.rail)) * mask)
  let pair[7] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.start)) * mask)
  let pair[8] = vecmax(abs(v(xdut.boot_top) - v(xdut.gate)) * mask)
  let pair[9] = vecmax(abs(v(xdut.boot_top) - v(xdut.pull)) * mask)
  let pair[10] = vecmax(abs(v(xdut.boot_top) - v(xdut.rail)) * mask)
  let pair[11] = vecmax(abs(v(xdut.gate) - v(xdut.guard)) * mask)
  let pair[12] = vecmax(abs(v(xdut.gate) - v(in)) * mask)
  let pair[13] = vecmax(abs(v(xdut.gate) - v(top)) * mask)
  let pair[14] = vecmax(abs(v(xdut.gate) - v(xdut.pull)) * mask)
  let pair[15] = vecmax(abs(v(xdut.gate) - v(xdut.rail)) * mask)
  let pair[16] = vecmax(abs(v(xdut.guard) - v(xdut.rail)) * mask)
  let pair[17] = vecmax(abs(v(in) - v(top)) * mask)
  let pair[18] = vecmax(abs(v(xdut.kick) - v(xdut.pull)) * mask)
  let pair[19] = vecmax(abs(v(xdut.pull) - v(xdut.start)) * mask)
* other devices
  let pair[20] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.bottom_hold)) * mask)
  let pair[21] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.hold)) * mask)
  let pair[22] = vecmax(abs(v(xdut.boot_bottom) - v(xdut.kick)) * mask)
  let pair[23] = vecmax(abs(v(xdut.boot_bottom)) * mask)
  let pair[24] = vecmax(abs(v(xdut.bottom_hold) - v(xdut.delay)) * mask)
  let pair[25] = vecmax(abs(v(xdut.bottom_hold) - v(xdut.guard)) * mask)
  let pair[26] = vecmax(abs(v(xdut.bottom_hold) - v(xdut.rail)) * mask)
  let pair[27] = vecmax(abs(v(xdut.bottom_hold) - v(xdut.stack)) * mask)
  let pair[28] = vecmax(abs(v(xdut.bottom_hold) - v(vdd)) * mask)
  let pair[29] = vecmax(abs(v(xdut.bottom_hold)) * mask)
  let pair[30] = vecmax(abs(v(xdut.delay) - v(xdut.hold)) * mask)
  let pair[31] = vecmax(abs(v(xdut.delay) - v(vdd)) * mask)
  let pair[32] = vecmax(abs(v(xdut.delay)) * mask)
  let pair[33] = vecmax(abs(v(xdut.guard) - v(xdut.hold)) * mask)
  let pair[34] = vecmax(abs(v(xdut.guard) - v(xdut.stack)) * mask)
  let pair[35] = vecmax(abs(v(xdut.guard) - v(vdd)) * mask)
  let pair[36] = vecmax(abs(v(xdut.guard)) * mask)
  let pair[37] = vecmax(abs(v(xdut.hold) - v(xdut.kick_b)) * mask)
  let pair[38] = vecmax(abs(v(xdut.hold) - v(xdut.rail)) * mask)
  let pair[39] = vecmax(abs(v(xdut.hold) - v(sample)) * mask)
  let pair[40] = vecmax(abs(v(xdut.hold) - v(xdut.stack)) * mask)
  let pair[41] = vecmax(abs(v(xdut.hold) - v(xdut.start)) * mask)
  let pair[42] = vecmax(abs(v(xdut.hold) - v(xdut.start_series)) * mask)
  let pair[43] = vecmax(abs(v(xdut.hold) - v(vdd)) * mask)
  let pair[44] = vecmax(abs(v(xdut.hold)) * mask)
  let pair[45] = vecmax(abs(v(in) - v(sample_b)) * mask)
  let pair[46] = vecmax(abs(v(in) - v(vdd)) * mask)
  let pair[47] = vecmax(abs(v(xdut.kick) - v(xdut.kick_b)) * mask)
  let pair[48] = vecmax(abs(v(xdut.kick) - v(xdut.start)) * mask)
  let pair[49] = vecmax(abs(v(xdut.kick) - v(xdut.start_series)) * mask)
  let pair[50] = vecmax(abs(v(xdut.kick) - v(vdd)) * mask)
  let pair[51] = vecmax(abs(v(xdut.kick)) * mask)
  let pair[52] = vecmax(abs(v(xdut.kick_b) - v(vdd)) * mask)
  let pair[53] = vecmax(abs(v(xdut.kick_b)) * mask)
  let pair[54] = vecmax(abs(v(top) - v(sample_b)) * mask)
  let pair[55] = vecmax(abs(v(top) - v(vdd)) * mask)
  let pair[56] = vecmax(abs(v(xdut.rail) - v(xdut.start_series)) * mask)
  let pair[57] = vecmax(abs(v(xdut.rail) - v(vdd)) * mask)
  let pair[58] = vecmax(abs(v(xdut.rail)) * mask)
  let pair[59] = vecmax(abs(v(sample) - v(vdd)) * mask)
  let pair[60] = vecmax(abs(v(sample)) * mask)
  let pair[61] = vecmax(abs(v(sample_b) - v(vdd)) * mask)
  let pair[62] = vecmax(abs(v(xdut.stack)) * mask)
  let pair[63] = vecmax(abs(v(xdut.start) - v(xdut.start_series)) * mask)
  let pair[64] = vecmax(abs(v(xdut.start) - v(vdd)) * mask)
  let pair[65] = vecmax(abs(v(xdut.start_series) - v(vdd)) * mask)
  let stress_$span = vecmax(pair) / supply[0]
  let boost_pair = pair[0,19]
  let boost_$span = vecmax(boost_pair) / supply[0]
end
let stress_ratio = stress_in_range
let boost_stress_ratio = boost_in_range
let high_input_stress_ratio = stress_high
let high_input_boost_stress_ratio = boost_high
let low_input_stress_ratio = stress_low
let low_input_boost_stress_ratio = boost_low
print stress_ratio boost_stress_ratio
print high_input_stress_ratio high_input_boost_stress_ratio
print low_input_stress_ratio low_input_boost_stress_ratio
.endc
.end
