* bias
.subckt bias ibias tail_bias vdd vss

* diode
xmb ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one tail unit, 1 uA keeps the tail within 18% at 0.1 V

* strap to the tail gates
* A short poly strap keeps ibias and tail_bias two nets, because SPICE cannot join two ports directly.
xstrap ibias tail_bias sky130_fd_pr__res_generic_po w=1 l=1 $ a few tens of ohms, a wire at DC

* bias line filter
* Against the diode's 1/gm this puts the tail gate line's corner near 1.4 MHz, below a tenth of the
* preamplifier's dominant pole, so a common-mode kick on the tail does not reach the mirror.
xfilter tail_bias vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, the smallest square that holds the corner
.ends bias
