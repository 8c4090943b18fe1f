* sampler
.subckt sampler in out sample sample_b vdd vss

* main switch
* The NMOS devices whose body is boot_bottom sit in their own p-well over deep n-well.
* Their body follows the input while tracking and vss while holding, so gate to
* body stays within VDD and the switch has no body effect.
xmain_n in gate out boot_bottom sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 190 ohm at ss_cold with the boosted gate, far below the settling need
xmain_p in sample_b out vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ small, only trims Ron near 1.2 V and keeps its charge low

* boost rail
* The charge device, the start NOR and the guard NAND draw from a rail about 3% below
* VDD. The pairs that sit at the full swing then have room for the few tens of
* millivolts that the hold edges couple onto them. The divider is res_high_po, because
* the voltage-dependent body of res_xhigh_po let ngspice settle on a false operating
* point with the rail near -139 V, which the transient never left.
xrail_drop vdd rail vss sky130_fd_pr__res_high_po_0p35 l=21 $ about 22 kOhm, 2.9% of the divider, and recharges the boost capacitor in about 75 ns
xrail_bleed rail vss vss sky130_fd_pr__res_high_po_0p35 l=739 $ about 740 kOhm, folded, so the divider draws about 2 uA
xrail_hold rail vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ supplies the start and guard edges, so the boost capacitor loses little to them

* bootstrap capacitor
xboost boot_top boot_bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about ten times the gate net, so the boost keeps about three quarters of VDD
xanchor boot_bottom vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ holds the floating latch still while the kick flips it

* charge while holding
xcharge_p rail gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ charges 0.2 pF within one hold cycle
xbottom_n boot_bottom bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long channel, so pull can follow the plates down

* local hold phases
* The bottom plate and the guard path wait two inverter delays after hold, so that the
* floating latch has taken the gate down to the bottom plate before either moves.
xhold_p hold sample vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives six gates in about 100 ps
xhold_n hold sample vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, so the fall bumps guard and start only a little
xdelay_p delay hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay
xdelay_n delay hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay
xlate_p bottom_hold delay vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay
xlate_n bottom_hold delay vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long channel sets the delay

* edge damping
* The input edge of each long-channel inverter reaches its lightly loaded output through
* the gate to drain capacitance and carried it about 0.2 V past the rails at ss_cold.
* A MIM of several times the node's own load divides that charge down.
xdelay_damp delay vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about three times the node's gate load
xbottom_hold_damp bottom_hold vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ about twice the node's gate load

* kick driver
xkick_b_p kick_b hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, a slow rise keeps kick from bumping above VDD
xkick_b_n kick_b hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum
xkick_p kick kick_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ fast rise opens the switch
xkick_n kick kick_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow fall keeps the floating nodes above vss
xkick_damp kick vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ takes the pull edge that the kick capacitor brings back, which the weak pull-down cannot hold

* start the boost
* Start is a NOR of hold and kick whose pull-down returns to boot_bottom, so it is never
* more than VDD below pull. Near the top of the input range it stays high while holding,
* and xpull_start_n is then off anyway. It rises only after kick has fallen.
xstart_up_p start_series hold rail vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, as it is stacked
xstart_late_p start kick start_series vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the minimum, as it is stacked
xstart_down_n start hold boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls start to the bottom plate before the kick arrives
xstart_kick_n start kick boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds start at the bottom plate while kick is high
xstart_hold start boot_bottom sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ damps the edge bump of hold on start
xstart_series_damp start_series rail sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ holds the stack node at the rail while hold lifts the upper gate
xpull_start_n pull start boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ starts the boost, yet is weak enough to lose to the kick at mid inputs

* floating latch on the boost capacitor
* Gate and pull form two cross-coupled inverters between boot_bottom and boot_top. On the
* hold edge the kick capacitor lifts pull, and xoff_n takes the gate down to the bottom
* plate, so the gate leaves the boost before any device of the vdd domain conducts.
xgate_p gate pull boot_top boot_top sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ raises the gate within a nanosecond
xoff_n gate pull boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ opens the switch within 1 ns of sample falling
xpull_on_n pull gate boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long channel, so the kick wins
xpull_off_p pull gate boot_top boot_top sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ keeps pull on boot_top while the plates fall
xkick pull kick sky130_fd_pr__cap_mim_m3_1 w=3 l=3 $ four times the pull net, so pull moves by most of VDD

* connect while tracking
xinput_n in gate boot_bottom boot_bottom sky130_fd_pr__nfet_01v8_lvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lifts the bottom plate over a few ns, so pull keeps up

* hold the gate low
* The guard source is a NAND output, so it sits at the rail while tracking and keeps the
* guard device within VDD from drain to source.
xguard_hold guard vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ damps the edge bump of hold on guard
xguard_n gate rail guard boot_bottom sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the boosted gate off the NAND
xrelease_p guard hold rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bin minimum, only has to lift the guard node
xrelease_late_p guard bottom_hold rail vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ bin minimum, only has to lift the guard node
xdischarge_n guard hold stack vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at vss through the tracking-edge kick
xdischarge_late_n stack bottom_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds the gate at vss through the tracking-edge kick

* wire estimates
cw_gate gate vss 2f $ 25 um of met1 from the bootstrap to the switch gates
cw_boot_top boot_top vss 1.5f $ 15 um of met1 and the capm plate over the well
cw_boot_bottom boot_bottom vss 4f $ met3 plate fringe and 15 um of met1
cw_pull pull vss 0.8f $ 10 um of met1
cw_guard guard vss 0.4f $ 5 um of met1
cw_stack stack vss 0.1f $ 1 um of met1
cw_hold hold vss 0.8f $ 10 um of met1 to the latch and the NAND
cw_kick kick vss 0.6f $ 8 um of met1
cw_kick_b kick_b vss 0.3f $ 4 um of met1
cw_start start vss 0.4f $ 5 um of met1
cw_start_series start_series vss 0.1f $ 1 um of met1
cw_delay delay vss 0.3f $ 4 um of met1
cw_bottom_hold bottom_hold vss 0.6f $ 8 um of met1
cw_rail rail vss 1f $ 12 um of met1 to the charge, start and guard devices
.ends sampler
