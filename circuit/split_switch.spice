* split switch
.subckt split_switch top_p top_n lsb_p lsb_n split vdd vss

* delay chain
* Each delay is a poly resistor into a MIM capacitor, read by a short-channel
* inverter. Long-channel inverters drove nodes that held little more than their
* own channel charge, and each edge pushed those nodes 0.5 V past the rails. The
* resistors are res_high_po, whose plain body model gives no false operating point.
xearly_b_p early_b split vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, drives only the resistor
xearly_b_n early_b split vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, drives only the resistor
xearly_delay early_b early_slow vss sky130_fd_pr__res_high_po_0p35 l=132 $ about 130 kOhm into 76 fF, so the sampler has opened before the short lets go
xearly_hold early_slow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 76 fF, far above the inverter gate it feeds
xearly_p early early_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives five gates
xearly_n early early_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum
xlate_b_p late_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, drives only the resistor
xlate_b_n late_b early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, drives only the resistor
xlate_delay late_b late_slow vss sky130_fd_pr__res_high_po_0p35 l=132 $ about 130 kOhm into 76 fF, the non-overlap time of short and join
xlate_hold late_slow vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6 $ about 76 fF, far above the inverter gate it feeds
xlate_p late late_slow vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives four gates
xlate_n late late_slow vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum

* join phase, high once split and late have fallen
xjoin_upper_p join_stack early vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum for the series pair
xjoin_lower_p join late join_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum for the series pair
xjoin_early_n join early vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, opens the join at once when split rises
xjoin_late_n join late vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum
xjoin_b_p join_b join vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two small gates in well under a nanosecond
xjoin_b_n join_b join vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum

* short phase, high once split and late have risen
xshort_b_early_p short_b early vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, releases the short at once when split falls
xshort_b_late_p short_b late vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum
xshort_b_upper_n short_b early short_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum for the series pair
xshort_b_lower_n short_stack late vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum for the series pair
xshort_p short short_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one small gate
xshort_n short short_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum

* edge damping
* A stack node whose upper device is off is pushed past its rail by the edge on the lower
* gate, and an inverter output that drives only a resistor or two small gates takes its
* input edge through the gate to drain capacitance. Each of these nodes gets a MIM of a
* few times its own load, so the charge of an edge moves it by tens of millivolts at most.
xshort_stack_damp short_stack vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, about three times the node's junctions
xjoin_stack_damp join_stack vdd sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, about three times the node's junctions
xearly_b_damp early_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, far below the delay capacitor
xlate_b_damp late_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, far below the delay capacitor
xshort_b_damp short_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, slows the short's gate drive by a fraction of a nanosecond
xjoin_b_damp join_b vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, slows the join's pmos drive by a fraction of a nanosecond
xsplit_damp split vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ the smallest MIM, takes the overshoot of the controller's buffer on the input

* join switches
* The NMOS and PMOS gates swing in opposite directions and both sides are equal, so
* the injected charge stays common mode. The gate has a dead band near 0.8 to 1.0 V
* at 1.5 V, which only delays the first large decisions, because every small residue
* leaves both top plates near the 0.6 V common mode where the NMOS conducts.
xjoin_p_n top_p join lsb_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 2 kOhm near 0.6 V at ss_cold, under 1 ns into the LSB group
xjoin_p_p top_p join_b lsb_p vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ covers top plates above 1 V, small to keep the top-plate parasitic low
xjoin_n_n top_n join lsb_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the P side
xjoin_n_p top_n join_b lsb_n vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal to the P side

* short switch
* The LSB plates float while tracking, so their common mode stays wherever the
* join or power-up left it, anywhere from vss to VDD. The nmos alone has a dead
* band above about 0.8 V at 1.5 V, slow, so a low-threshold pmos closes it. Both
* channel charges split equally between the two plates on release.
xshort lsb_p short lsb_n vss sky130_fd_pr__nfet_01v8_lvt w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ about 1 kOhm at 0.55 V common mode at ss_cold
xshort_pmos lsb_p short_b lsb_n vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ with the nmos at most 24 kOhm at any common mode at ss_cold, under 10 ns into the LSB group

.ends split_switch
