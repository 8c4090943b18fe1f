* share switch
.subckt share_switch bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1
+ bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ vcm vref vdd vss

* share devices
xshare_p9 bottom_p9 share9 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 364 ohm at 0.6 V, ss_cold, a 2 ns time constant with 512 units
xshare_n9 bottom_n9 share9 vcm vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ equal to the P side
xshare_p8 bottom_p8 share8 vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ half of bit 9, as its load
xshare_n8 bottom_n8 share8 vcm vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ equal to the P side
xshare_p7 bottom_p7 share7 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ half of bit 8, as its load
xshare_n7 bottom_n7 share7 vcm vss sky130_fd_pr__nfet_01v8_lvt w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ equal to the P side
xshare_p6 bottom_p6 share6 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ half of bit 7, as its load
xshare_n6 bottom_n6 share6 vcm vss sky130_fd_pr__nfet_01v8_lvt w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ equal to the P side
xshare_p5 bottom_p5 share5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ half of bit 6, as its load
xshare_n5 bottom_n5 share5 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.62 l=0.15 ad=0.1798 as=0.1798 pd=1.82 ps=1.82 $ equal to the P side
xshare_p4 bottom_p4 share4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, far faster than its load needs
xshare_n4 bottom_n4 share4 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the P side
xshare_p3 bottom_p3 share3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, far faster than its load needs
xshare_n3 bottom_n3 share3 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the P side
xshare_p2 bottom_p2 share2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, far faster than its load needs
xshare_n2 bottom_n2 share2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the P side
xshare_p1 bottom_p1 share1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bin minimum, far faster than its load needs
xshare_n1 bottom_n1 share1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the P side

* vcm divider
* Two equal res_high_po in series hold vcm at VREF/2 against leakage. They are
* long so that they draw about 0.15 uA at tt and 0.17 uA at ff_hot, res low, well
* inside the 0.3 uA that the reference energy allows, because the divider counts
* against mode 1 alone. The bus is set by the pump cycles at start-up, because
* this divider charges the decoupling with a 40 us time constant.
xdivide_top vref vcm vss sky130_fd_pr__res_high_po_0p35 l=4000 $ about 3.9 MOhm at tt
xdivide_bottom vcm vss vss sky130_fd_pr__res_high_po_0p35 l=4000 $ equal to the top, so vcm is VREF/2 at every corner

* vcm decoupling
* About 20 pF in eleven 30 x 30 um MIMs. A pair returning to the bus from VREF
* and vss brings equal and opposite charge, so the bus needs no more than this to
* hold the top plates' common-mode ground while their bottom plates float on it.
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xdecouple10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wire estimates
cw_vcm vcm vss 34f $ 400 um of met3 to the 18 share devices, the divider and the decoupling
cw_divide_top vref vss 2f $ 20 um of met2 from the reference trunk
.ends share_switch
