bit weights of both arrays for the model

* supplies
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10

* top plates held at the common mode
* The LSB plates are tied to the top plates, so every bit charges the same source.
* After the last bit, both tops step up by 100 mV to read the array capacitance.
vtop_p top_p 0 pwl(0 0.6 840n 0.6 845n 0.7)
vtop_n top_n 0 pwl(0 0.6 840n 0.6 845n 0.7)

* bit drivers through kit buffers
* Every register bit starts high, so every bottom plate starts at vss. Bit k falls
* at 20 ns + 80 ns x k and its bottom plate rises to VREF. The drawn array's bit
* tracks load the small drivers, so each bit gets the 80 ns that the conversion
* leaves it before the latch decides.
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

* arrays
xdac_p top_p top_p d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1 vref vdd 0 cdac
xdac_n top_n top_n d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 0 0 0 0 0 0 0 0 0 bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1 vref vdd 0 cdac

.control
set num_threads=1
* Tighten the tolerances, because one LSB is about 1e-3 of the MSB charge.
option reltol=1e-5
save i(vtop_p) i(vtop_n)
tran 0.1n 880n

* charge into each top plate while bit k rises, fC
let bit = 0
while bit lt 10
  let t_from = 18n + 80n * bit
  let t_to = 96n + 80n * bit
  meas tran charge_p integ i(vtop_p) from=$&t_from to=$&t_to
  meas tran charge_n integ i(vtop_n) from=$&t_from to=$&t_to
  let weight_p = charge_p * 1e15
  let weight_n = charge_n * 1e15
  echo "weight_p$&bit = $&weight_p"
  echo "weight_n$&bit = $&weight_n"
  let bit = bit + 1
end

* array capacitance from the 100 mV step, fF
meas tran step_p integ i(vtop_p) from=838n to=878n
meas tran step_n integ i(vtop_n) from=838n to=878n
let array_p = -step_p * 1e16
let array_n = -step_n * 1e16
echo "array_p = $&array_p"
echo "array_n = $&array_n"
.endc
.end
