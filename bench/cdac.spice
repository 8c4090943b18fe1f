bit weights and top-plate parasitic of one cdac

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* top plates held at the common mode
* After the last bit, both step up by 100 mV with every bottom plate held at VREF.
vtop top 0 pwl(0 0.6 840n 0.6 845n 0.7)
vtop_lsb top_lsb 0 pwl(0 0.6 840n 0.6 845n 0.7)

* unit capacitance of the corner, read back from the kit
* The side must follow the unit of circuit/cdac.spice.
.param unit_side_um = 2
vunit unit 0 {1e15 * sw_cap_mim_ca * (unit_side_um + 1e6 * sw_cap_mim_dw) ** 2}

* bit drivers through kit buffers
* Every register bit starts high, so every bottom plate starts at vss. Bit k falls
* at 20 ns + 80 ns x k and its bottom plate rises to VREF. Each bit gets 80 ns, about
* the time from a DAC update to the latch decision, because the coupling between
* the tracks of neighbouring bits slows the settling of the smaller drivers.
.func fall(k) {20n + 80n*k}
vbit0 bit0 0 pwl(0 {vdd} {fall(0)} {vdd} {fall(0)+1n} 0)
vbit1 bit1 0 pwl(0 {vdd} {fall(1)} {vdd} {fall(1)+1n} 0)
vbit2 bit2 0 pwl(0 {vdd} {fall(2)} {vdd} {fall(2)+1n} 0)
vbit3 bit3 0 pwl(0 {vdd} {fall(3)} {vdd} {fall(3)+1n} 0)
vbit4 bit4 0 pwl(0 {vdd} {fall(4)} {vdd} {fall(4)+1n} 0)
vbit5 bit5 0 pwl(0 {vdd} {fall(5)} {vdd} {fall(5)+1n} 0)
vbit6 bit6 0 pwl(0 {vdd} {fall(6)} {vdd} {fall(6)+1n} 0)
vbit7 bit7 0 pwl(0 {vdd} {fall(7)} {vdd} {fall(7)+1n} 0)
vbit8 bit8 0 pwl(0 {vdd} {fall(8)} {vdd} {fall(8)+1n} 0)
vbit9 bit9 0 pwl(0 {vdd} {fall(9)} {vdd} {fall(9)+1n} 0)
xbuffer0 bit0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuffer1 bit1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuffer2 bit2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuffer3 bit3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuffer4 bit4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuffer5 bit5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuffer6 bit6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuffer7 bit7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2
xbuffer8 bit8 0 0 vdd vdd d8 sky130_fd_sc_hd__buf_2
xbuffer9 bit9 0 0 vdd vdd d9 sky130_fd_sc_hd__buf_2

* device under test, share low so that every driver holds its plate
xdac top top_lsb d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 bottom9 bottom8 bottom7 bottom6 bottom5 bottom4 bottom3 bottom2 bottom1 vref vdd 0 cdac

.control
set num_threads=1
* Tighten the tolerances, because one LSB is about 1e-3 of the MSB charge.
option reltol=1e-5
save i(vtop) i(vtop_lsb) v(unit) v(bottom9)
tran 0.1n 880n

* charge into both top plates while bit k rises, fC
let charge = vector(10)
let bit = 0
while bit lt 10
  let t_from = 18n + 80n * bit
  let t_to = 96n + 80n * bit
  meas tran charge_top integ i(vtop) from=$&t_from to=$&t_to
  meas tran charge_lsb integ i(vtop_lsb) from=$&t_from to=$&t_to
  let charge[bit] = (charge_top + charge_lsb) * 1e15
  let bit = bit + 1
end

* weight of each bit against binary, in LSB of the whole array
let lsb = 10 * mean(charge) / 1023
let error = vector(10)
let bit = 0
let weight = 1
while bit lt 10
  let error[bit] = charge[bit] / lsb - weight
  let this_error = error[bit]
  echo "weight_error$&bit = $&this_error"
  let weight = weight * 2
  let bit = bit + 1
end
let worst = abs(error)
let weight_error_lsb = vecmax(worst)
echo "lsb_fc = $&lsb"
echo "weight_error_lsb = $&weight_error_lsb"

* Top-plate parasitic: the step charge less each bit's coupling (its charge over the
* plate swing) and the dummy unit on top_lsb.
meas tran swing find v(bottom9) at=838n
meas tran step_top integ i(vtop) from=838n to=878n
meas tran step_lsb integ i(vtop_lsb) from=838n to=878n
let array_ff = -(step_top + step_lsb) * 1e16
let bits_ff = 10 * mean(charge) / swing
let top_parasitic_ff = array_ff - bits_ff - v(unit)[0]
echo "array_ff = $&array_ff"
echo "top_parasitic_ff = $&top_parasitic_ff"
.endc
.end
