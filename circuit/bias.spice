* bias
.subckt bias ibias tail_bias vdd vss

* diode
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tail unit, 1 uA keeps the tail within 13% at 0.1 V

* strap to the tail gates
* A short poly strap keeps ibias and tail_bias two nets, because SPICE cannot join two ports directly.
xstrap ibias tail_bias sky130_fd_pr__res_generic_po w=1 l=1 $ a few tens of ohms, a wire at DC
.ends bias
