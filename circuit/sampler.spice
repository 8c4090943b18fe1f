* sampler
.subckt sampler in out sample sample_b vdd vss

* main switch
* The NMOS devices whose body is boot_bottom sit in their own p-well over deep n-well.
* Their body follows the input while tracking and vss while holding, so gate to
* body stays within VDD and the switch has no body effect.
xmain_n in gate out boot_bottom sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 165 ohm at ss_cold with the boosted gate, far below the settling need
xmain_p in sample_b out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, only trims Ron near 1.2 V and keeps its charge low

* bootstrap capacitor
xboost boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about ten times the gate net, so the boost keeps 87 to 89% of VDD

* charge while holding
xcharge_p vdd gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 0.2 pF within one hold cycle
xbottom_n boot_bottom bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the bottom plate against the kick of sample rising

* local hold phases
* The gate discharge waits one inverter delay after sample falls, so that xpull_start_n
* is off first, and the bottom plate waits two more, so that the switch is open before
* its body drops. On the rising edge the same delays hold the bottom plate at vss
* while pull discharges, so pull cannot lift it and push boot_top past VDD.
xhold_p hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ drives the discharge gate in under 100 ps
xhold_n hold sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bin minimum
xdelay_p delay hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay
xdelay_n delay hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay
xlate_p bottom_hold delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay
xlate_n bottom_hold delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay

* connect while tracking
xinput_n in gate boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lifts the bottom plate to the input within a nanosecond
xgate_p gate pull boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, so the discharge path wins at once on hold

* steer the gate switch
xpull_on_n pull gate boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds pull at the bottom plate once the gate is up
xpull_start_n pull sample boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ overpowers xpull_off_p to start the boost
xpull_off_p pull gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bin minimum, only holds pull high while holding

* discharge the gate
xguard_n gate vdd guard boot_bottom sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the discharge current is set by xdischarge_n
xdischarge_n guard hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens the switch within a nanosecond

* wire estimates
cw_gate gate vss 2f $ 25 um of met1 from the bootstrap to the switch gates
cw_boot_top boot_top vss 1.5f $ 15 um of met1 and the capm plate over the well
cw_boot_bottom boot_bottom vss 4f $ met3 plate fringe and 15 um of met1
cw_pull pull vss 0.8f $ 10 um of met1
cw_guard guard vss 0.4f $ 5 um of met1
cw_hold hold vss 0.4f $ 5 um of met1
cw_delay delay vss 0.3f $ 4 um of met1
cw_bottom_hold bottom_hold vss 0.4f $ 5 um of met1
.ends sampler
