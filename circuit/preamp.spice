* preamp
.subckt preamp inp inn outp outn tail_bias vdd vss

* input pair, four fingers a side
xmp1 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ weak inversion keeps the tail above 0.1 V at ss_cold
xmp2 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ weak inversion keeps the tail above 0.1 V at ss_cold
xmp3 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ weak inversion keeps the tail above 0.1 V at ss_cold
xmp4 outn inp tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ weak inversion keeps the tail above 0.1 V at ss_cold
xmn1 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xmp
xmn2 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xmp
xmn3 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xmp
xmn4 outp inn tail vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xmp

* neutralisation dummies, source and drain on the opposite output
* Each copies the overlap of its side's pair drains onto the other output, so the drain swing
* between the steered sampling state and the balanced end of the search moves no differential charge.
xdp1 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ two overlap edges a finger, half the pair width
xdp2 outp inp outp vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ two overlap edges a finger, half the pair width
xdn1 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xdp
xdn2 outn inn outn vss sky130_fd_pr__nfet_01v8_lvt w=13 l=0.5 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ matches xdp

* diode loads
xlp outp outp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.24 l=0.5 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 $ widest load that keeps gain 3.3
xln outn outn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.24 l=0.5 ad=0.3596 as=0.3596 pd=3.06 ps=3.06 $ matches xlp

* tail, ten bias units
xmt1 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt2 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt3 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt4 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt5 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt6 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt7 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt8 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt9 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10
xmt10 tail tail_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bias unit, ratio 10

* load capacitors
xcp outp vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ smallest MIM, parasitics already meet the 52 fF floor
xcn outn vss sky130_fd_pr__cap_mim_m3_1 w=1 l=1 $ matches xcp

.ends preamp
