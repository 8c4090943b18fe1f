* converter harness of the conversion and sine benches
* The deck that includes it defines period and drives inp and inn.

* steady supplies and bias
vsupply vdd 0 {vdd}
vreference vref_source 0 {vref}
ibias_feed vdd ibias 1u

* reset, released after two clock periods
vreset reset_source 0 PWL(0 0 {2.25*period} 0 {2.25*period+1e-9} {vdd})

.include "$ROOT/bench/converter_body.spice"
