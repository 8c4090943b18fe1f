* share switch
.subckt share_switch bottom_p9 bottom_p8 bottom_p7 bottom_p6 bottom_p5 bottom_p4 bottom_p3 bottom_p2 bottom_p1
+ bottom_n9 bottom_n8 bottom_n7 bottom_n6 bottom_n5 bottom_n4 bottom_n3 bottom_n2 bottom_n1
+ share9 share8 share7 share6 share5 share4 share3 share2 share1
+ rst_n vcm vref vdd vss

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
* Two diode-connected long PMOS in series, each with its body on its own source,
* so that they are alike and hold vcm at VREF/2. Every pair returns equal and
* opposite charge, so the divider only holds the level against leakage while the
* converter idles (12 nA at tt, 1.6 nA at ss_cold, 41 nA at ff_hot).
xdivide_top vcm vcm vref vref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, so a few nA at 0.6 V, 4 MOhm Thevenin at tt
xdivide_bottom vss vss vcm vcm sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ equal to the top, in a well of its own on vcm

* reset tap
* While rst_n is low a divider of two 5 kOhm resistors sets the bus to VREF/2
* within the reset, so the first pumps start from the level they keep rather than
* from a discharged bus. It draws nothing once rst_n is high.
xreset_p reset rst_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS, for equal edges
xreset_n reset rst_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, it drives one gate
xtap_p tap_high rst_n vref vref sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ shortest lvt bin, about 0.8 kOhm at ss_cold with 1.2 V of drive, as the NMOS
xtap_n tap_low reset vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matched to the PMOS so the tap sits at VREF/2, regular threshold so it leaks little once off
xtap_top tap_high vcm vss sky130_fd_pr__res_high_po_0p35 l=5 $ about 5 kOhm, a 60 ns time constant with the decoupling
xtap_bottom vcm tap_low vss sky130_fd_pr__res_high_po_0p35 l=5 $ equal to the top

* vcm decoupling
* About 20 pF in twelve MIMs of 28.7 um, four by three. A pair returning to the bus
* from VREF and vss brings equal and opposite charge, so the bus needs no more than
* this to hold the top plates' common-mode ground while their bottom plates float on it.
xdecouple0 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple1 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple2 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple3 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple4 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple5 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple6 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple7 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple8 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple9 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple10 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
xdecouple11 vcm vss sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
.ends share_switch
