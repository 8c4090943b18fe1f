* kit characterisation
* The sizing program writes corner.spice beside a copy of this deck (kit library, corner and temperature).
.include corner.spice

* Widths are per kind and must match REFERENCE_WIDTH in sizing/kit.py.

* pair device, drain at 0.6 V, body biased through vb
vpd pd 0 0.6
vg g 0 0.5
vb nb 0 0
xpair pd g 0 nb sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pair kind, 10 um reference width

* latch pair device at the 50 mV threshold drain voltage
vld ld 0 0.05
xlatch ld g 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ latch pair kind

* load device, diode connected below ground
eload gl 0 g 0 -1
xload gl gl 0 0 sky130_fd_pr__pfet_01v8_lvt w=1 l=1.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ load kind, near its drawn width for the narrow-width bin

* bias diode
vdio g dio 0
xdiode dio dio 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias and tail kind, drawn width

* tail device, own gate and drain
vtg tg 0 0.6
vtd td 0 0.2
xtail td tg 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias and tail kind, drawn width

* MIM capacitor, 10 x 10 um
vmim mim 0 dc 0 ac 1
xmim mim 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ load capacitor kind, large
vsmall small 0 dc 0 ac 1
xsmall small 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ load capacitor kind, small

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* sweep gate with pair body bias
save @m.xpair.msky130_fd_pr__nfet_01v8_lvt[id] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gds]
+ @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cgg] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cgd] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cgdo]
+ @m.xpair.msky130_fd_pr__nfet_01v8_lvt[capbd] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cdd]
+ @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cgs] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[cgso]
+ @m.xpair.msky130_fd_pr__nfet_01v8_lvt[capbs] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[qg] @m.xpair.msky130_fd_pr__nfet_01v8_lvt[gmbs]
+ @m.xlatch.msky130_fd_pr__nfet_01v8_lvt[id] @m.xlatch.msky130_fd_pr__nfet_01v8_lvt[cgg]
+ @m.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xload.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xload.msky130_fd_pr__pfet_01v8_lvt[gds]
+ @m.xload.msky130_fd_pr__pfet_01v8_lvt[cgg] @m.xload.msky130_fd_pr__pfet_01v8_lvt[capbd] @m.xload.msky130_fd_pr__pfet_01v8_lvt[cgdo]
+ @m.xdiode.msky130_fd_pr__nfet_01v8[id] @m.xdiode.msky130_fd_pr__nfet_01v8[gm] @m.xdiode.msky130_fd_pr__nfet_01v8[cgg]
+ @m.xtail.msky130_fd_pr__nfet_01v8[id] @m.xtail.msky130_fd_pr__nfet_01v8[gds] @m.xtail.msky130_fd_pr__nfet_01v8[capbd]
dc vg -0.8 1.2 0.01 vb 0 -0.8 -0.1
wrdata gate_sweep.txt all

* sweep tail gate and drain
dc vtg 0.3 1.2 0.01 vtd 0.05 0.6 0.05
wrdata tail_sweep.txt all
* measure the MIM at 1 MHz
save vmim#branch vsmall#branch
ac lin 1 1e6 1e6
let mim_large = abs(imag(vmim#branch)) / (2 * pi * 1e6)
let mim_small = abs(imag(vsmall#branch)) / (2 * pi * 1e6)
print mim_large mim_small > mim.txt
echo "characterise_done = 1"
.endc
.end
