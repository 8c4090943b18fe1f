Coherent sine conversion of sar_core with the controller in d_cosim

* timing
* The first conversion after reset starts at 6.5 periods (16.5 in mode 1, after
* the pumps) and each takes 12, so the run covers 65 conversions (131.1 us in mode 0).
.param period = {1/6e6}
.param first_cycle = {6.5*period}
.param frame = {12*period}
.param conversions = 64

* -1 dBFS sine, 31 cycles in 64 conversions (242.19 kHz)
.param amplitude = {1.2*pow(10, -0.05)}
.param frequency = {31/(conversions*frame)}
vinp inp_source 0 SIN(0.6 {amplitude/2} {frequency} 0 0 0)
vinn inn_source 0 SIN(0.6 {-amplitude/2} {frequency} 0 0 0)
rinp inp_source inp 2k
rinn inn_source inn 2k

.include "$ROOT/bench/converter.spice"
.csparam stop_time = {131.1e-6 + 10*mode*period}

.control
save done code9 code8 code7 code6 code5 code4 code3 code2 code1 code0
tran 2n $&stop_time

* Take each code on the falling edge of done, a full cycle after it changed
let code_value = 512*v(code9) + 256*v(code8) + 128*v(code7) + 64*v(code6)
+ + 32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)
let index = 1
while index le 64
  meas tran code$&index find code_value when v(done)=0.5 fall=$&index
  let index = index + 1
end

* Write the codes for the spectrum
print code1 > codes.txt
let index = 2
while index le 64
  print code$&index >> codes.txt
  let index = index + 1
end
.endc

.end
