* preamp
.subckt preamp inp inn outp outn tail_bias vdd vss

* input pair, four fingers a side
* The eight fingers are drawn as two strips of shared diffusion, a b b a and b a a b, so a
* finger carries half of a lone finger's source diffusion and three quarters of its drain.
xmp1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ narrowest at the density that keeps the tail above 0.1 V at ss_cold, least gate charge
xmp2 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1
xmp3 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1
xmp4 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1
xmn1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1
xmn2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1
xmn3 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1
xmn4 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.3987 pd=4.56 ps=3.04 $ matches xmp1

* neutralisation dummies, source and drain on the opposite output
* Each copies the overlap of its side's pair drains onto the other output, so the drain swing
* between the steered sampling state and the balanced end of the search moves no differential charge.
* One dummy of each output shares a strip with an end of the pair.
xdp1 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.5981 pd=4.56 ps=4.56 $ two overlap edges a finger, half the pair width
xdp2 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.5981 pd=4.56 ps=4.56 $ two overlap edges a finger, half the pair width
xdn1 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.5981 pd=4.56 ps=4.56 $ matches xdp1
xdn2 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=2.75 l=0.5 ad=0.5981 as=0.5981 pd=4.56 ps=4.56 $ matches xdp1

* diode loads
xlp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ widest that keeps gain 3.3
xln outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.78 l=1.5 ad=0.2262 as=0.2262 pd=2.14 ps=2.14 $ matches xlp

* tail, two bias units
xmt1 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 2, the fewest units that meet every floor with the extracted wiring
xmt2 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 2

* load capacitors
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ smallest square that, with the extracted wiring, puts the tail pole ten times above the dominant one at tt and ss_cold
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=2.6 l=2.6 $ matches xcp

.ends preamp
