# backstay-sar datasheet

backstay-sar is a 10-bit, 500 kS/s differential SAR analog-to-digital
converter, delivered as hard IP in SKY130. It converts a +-1.2 V differential
input at a 0.6 V common mode against a 1.2 V reference, from a supply of 1.5 to
1.9 V over 0 to 70 C, with no trim. The input is sampled on the top plates of
two binary MIM arrays through bootstrapped transmission gates, a static
preamplifier and a StrongARM latch compare the two top plates, and a
synchronous controller runs the binary search over ten clock cycles, in one of
two switching modes that give the same codes. Mode 1, the merged-capacitor
search, takes about 0.26 of the reference energy of mode 0. It draws
about 43 uW at 1.8 V in mode 0 and 37 uW in mode 1, reference charge included
(drawn leaves with the samplers schematic and the controller as kit cells, at
typical, in `make signoff` on commit 4de58da).

## Driving the converter

Connect the pins as the table gives. The reference pin feeds only the DAC's
bottom-plate drivers, so it can come from a shared 1.2 V reference through up
to 10 ohm. The bias pin takes 1 uA from a current source to vdd. The inputs
must be driven through no more than 2 kOhm each, because the sampler tracks
for two clock periods (333 ns) into about 11.5 pF a side.

| Pin | Direction | Use |
|---|---|---|
| inp, inn | input | differential input, +-1.2 V full scale at 0.6 V common mode, each through up to 2 kOhm; each pin must stay between 0 V and 1.3 V |
| vref | input | 1.2 V reference for the DAC drivers and the vcm divider |
| ibias | input | 1 uA into the pin |
| clk | input | 6 MHz clock, 50% duty; the controller's outputs change on its rising edge and the latch decides on its falling edge |
| rst_n | input | asynchronous reset, active low; hold it low for at least 375 ns and release it away from a rising edge of clk |
| mode | input | switching mode, 0 for the conventional search, 1 for the merged-capacitor search; latched while rst_n is low |
| code[9:0] | output | result of the last conversion, offset binary (512 near 0 V) |
| done | output | high for one clock period after each update of code |
| vdd, vss | supply | 1.5 to 1.9 V, one ground |

While rst_n is low the sampler is held open, so that its bootstrap capacitor
charges, code and done are 0, and a tap in the share switch sets the vcm bus
to VREF/2 (a time constant of about 60 ns; the bus reaches 0.607 V at ss_cold
in the 375 ns reset of the benches). The tap draws nothing once rst_n is
high. After release the controller counts four
warm-up cycles and starts tracking on the fifth rising edge, so the first code
that follows reset is valid. This holds after power-up too. With vdd, VREF and
the bias ramped together from 0 V in 1.07 us or 20 us, rst_n held low through
the ramp and released 400 ns after it, the first code of +0.45 V equals the
third at every corner in both modes (rows power_up_first_code and
power_up_first_code_mode1). While rst_n is low the LSB plates float with the
top plates to wherever the ramp leaves them, and the split switch's short
conducts at any common mode, so it equalises them in the first track. Set
mode before you release rst_n. The controller latches it while rst_n is low
and ignores it afterwards, so a change takes effect at the next reset.

Keep each input pin at or above 0 V, also when the differential input goes past
full scale. Below 0 V the bootstrap's bottom plate follows the pin while the
devices fed from its rail stay near VDD, so at 1.5 V those devices see more than
VDD (1.05 of VDD at -0.1 V, slow, 0 C). Inputs past full scale give code 0 or
1023.

## Timing

Every conversion takes twelve periods of the clock. The input is sampled on the
rising edge that ends the second tracking cycle, and its code appears ten
periods (1.67 us) later, on the rising edge that starts the next tracking phase.

| Cycle | Sampler | DAC register | Comparator |
|---|---|---|---|
| 0, 1 | tracking | mid-code (1000000000) | ignored |
| 2 | holding | mid-code | decides bit 9 on the falling edge |
| 3 to 11 | holding | bit k kept or cleared, bit k-1 set | decides bits 8 to 0 |
| 0 of the next | tracking | mid-code | bit 0 captured, code and done updated |

| Parameter | Value |
|---|---|
| clock | 6 MHz (166.7 ns) |
| conversion rate | clock / 12, 500 kS/s |
| tracking time | 2 periods, 333 ns |
| latency from the sampling edge to code | 10 periods |
| comparator decision after the falling edge | at most 20 ns (9.3 ns worst, 1.2 mV at ss_cold) |
| capture of the decision | next rising edge, 63 ns or more after the decision |

The bottom plates of bit k are at VREF in the P array when register bit k is 0
and in the N array when it is 1, so the top-plate common mode stays at the
input common mode. While the sampler tracks, the 64 lightest units of each
array (bits 0 to 5 and the dummy) are kept off the sampled node by the split
switch and shorted P to N. They rejoin the top plate after the sampler has
opened. The input is therefore sampled on 960 units plus the top-plate
parasitic, while the DAC steps with all 1024 units, so full scale reaches past
+-1.2 V at every corner with room for the comparator's untrimmed offset
(+-1.2 V spans about 976 to 984 codes). The controller's split output lets go of the
split group on the falling edge that starts the bit 0 decision. The switch's
own delay keeps the join closed after that edge (6.5 to 12.8 ns on the schematic,
and 40 to 50% longer on the drawn switch, whose phases are that much slower), longer
than the latch takes to decide, and the group is open before the register
returns to mid-code.

## Switching modes

In mode 0 each trial bit swings its bottom plates across the full VREF, as the
timing table above gives. In mode 1 the bottom plates of bits 9 to 1 sit on a
common-mode bus (vcm, VREF/2) while the sampler tracks, and each pair leaves
the bus once, after its decision, with the P plate at vss and the N plate at
VREF when the bit is 1 and the opposite when it is 0. Moving pair k off the bus
steps the differential top-plate voltage by as much as bit k-1 does in mode 0,
so both modes have the same thresholds and codes. Bit 0 and the dummy stay
still through a mode 1 conversion. The controller's share[9:1] outputs hold
each pair on the bus while they are high, and the array drivers of bits 9 to 1
let go of their plates then.

| Cycle | Sampler | Bottom plates of bits 9 to 1 in mode 1 | Comparator |
|---|---|---|---|
| 0, 1 | tracking | every pair on vcm (share[9:1] high) | ignored |
| 2 | holding | every pair on vcm | decides D9, the sign of the input |
| 3 to 11 | holding | after D(j), share[j] falls and pair j is driven apart by D(j) | decides D8 to D0 |
| 0 of the next | tracking | every pair back on vcm | D0 captured, code and done updated |

Every pair that returns to the bus brings equal and opposite charge, so the
bus needs no buffer. A 20 pF MIM holds it, and a divider of two long
diode-connected pfets (1.6 to 42 nA from VREF over the corners) holds its
level against leakage while the converter idles. The reset tap sets the bus
to VREF/2 while rst_n is low, and in mode 1 the four warm-up cycles are
followed by five pumps while the samplers track, which bring the bus and the
top plates together. In each pump share[9:1] is low for one cycle, with the
register at mid-code so that every pair is driven apart, and high for the
next. The first conversion after reset therefore starts on the fifteenth
rising edge after release, ten cycles later than in mode 0. It is valid from
a discharged bus and discharged top plates and after a supply ramp from 0 V,
with the top plates kept between -0.1 V and 0.1 V above VDD through the pumps
even at the ends of full scale.

The reference energy of a conversion is the VREF charge over the eight DC
inputs of the conversion bench (at (2i-9)/8 of full scale), averaged, times
VREF, given in units of Cu VREF^2 (Cu is the unit capacitance at the corner)
and in picojoules. The vcm divider counts against mode 1 alone. The ideal
figures for this array are 1365 and 342 Cu VREF^2 (0.25). The drivers' own
charge and the bottom-plate wiring of the drawn arrays raise both modes by
about 70 to 100%, most of it the wiring between each bit's plates and its bus.
The figures come from `make energy` on commit 4de58da (drawn arrays, split
and share switches and comparator core, samplers schematic); the row
energy_ratio holds the tt figure in CI. On the schematic arrays (commit
07d4e96) the figures were 1571 to 1695 Cu VREF^2 in mode 0 and a ratio of
0.274 to 0.284.

| Corner | Cu (fF) | Mode 0 (Cu VREF^2) | Mode 0 (pJ) | Mode 1 (Cu VREF^2) | Mode 1 (pJ) | Mode 1 over mode 0 |
|---|---|---|---|---|---|---|
| tt | 9.245 | 2518 | 33.5 | 665 | 8.85 | 0.264 |
| ss_cold | 11.239 | 2301 | 37.2 | 610 | 9.87 | 0.265 |
| ss_hot | 11.239 | 2306 | 37.3 | 612 | 9.91 | 0.266 |
| ff_hot | 7.517 | 2787 | 30.2 | 743 | 8.05 | 0.267 |

![Reference energy of both modes](plots/reference_energy.png)

## Blocks

| Block | Contents |
|---|---|
| sampler | nfet_01v8_lvt (6/0.15) beside pfet_01v8 (2/0.15). The NMOS gate is boosted from a 10 x 10 um MIM that is charged while holding from a local rail about 3% below VDD. A small latch between the plates of the boost capacitor takes the gate down to the bottom plate at the hold edge, and the boosted devices sit in a p-well whose body follows the input |
| cdac | 1024 unit cap_mim_m3_1 of 2 x 2 um a side, each its own instance, bit k as 2^k units, in 32 columns of 32 inside a ring of 132 dummy units, common-centroid for every bit, the 64 units of the split group in the two centre columns; one driver per bit between vref and vss. The drivers of bits 9 to 1 have a release device in series with each device on the plate side, off while share[k] is high, and each stack is twice the width of a lone driver (bit 9: pfet_01v8 48/0.15 and nfet_01v8 13.34/1), so no falling edge outpaces the rising one. Both release devices of a bit switch on the rise of a local complement of share[k] |
| share_switch | one nfet_01v8_lvt a plate between the bottom plates of bits 9 to 1 and the vcm bus (10/0.15 for bit 9, halved per bit to the bin minimum), 20 pF of MIM decoupling on the bus, two equal diode-connected pfet_01v8_lvt (0.42/20) from vref that hold it at VREF/2, and a reset tap of two 5 kOhm res_high_po switched by rst_n |
| split_switch | transmission gates joining the split group to each top plate, a short between the two groups of an nfet_01v8_lvt (3/0.15) beside a pfet_01v8_lvt (1/0.35), which conducts at any common mode the groups can float to, and poly-resistor and MIM delays that give the break-before-make phases from the controller's split output |
| preamp | nfet_01v8_lvt pair (4 x 2.75/0.5 a side) in weak inversion, pfet_01v8_lvt diode loads (0.78/1.5), 2.6 x 2.6 um output MIMs, cross-coupled dummies that cancel the pair's gate-drain charge, and a tail of two nfet_01v8 1/1 units from the 1 uA bias, sized from the extracted wiring of the drawn core |
| latch | StrongARM with an nfet_01v8_lvt input pair (4/0.5), buffered into a NAND SR latch that holds the decision through the reset; once it has decided, a transmission gate equalises the preamplifier outputs until the next reset |
| bias | nfet_01v8 1/1 diode, the same length as the tail, and a 30 x 30 um MIM on the tail gate line as a filter |
| sar_ctrl | register R, a 12-state cycle counter and a falling-edge flop for split; routed by the OpenROAD flow on a 70 x 70 um die: 203 synthesised cells (41 flops, a latch for the mode, 17 inverters, 144 gates and buffers) and 45 port buffers that the flow adds (flow bench in the clean-clone CI run of commit e670060) |

The comparator core (preamplifier, latch and bias), the arrays, the split
switch and the share switch are drawn in Magic, and every transistor-level
figure below simulates their extractions (capacitance only). The samplers are
simulated from their schematic, with junction areas on every transistor and
estimated wire loads, and so are the wires between the leaves in sar_core.
The rows on each leaf alone below come from the leaves' configurations in
`make signoff` on commit 4de58da.

| Leaf | Size (um) | Area (um2) | Row on the block alone, every corner, extracted |
|---|---|---|---|
| comparator core | 74.58 x 76.96 | 5,740 | comparator_delay_extracted |
| cdac (one of two) | 205.74 x 162.18 | 33,367 | cdac_weight_error, at most 0.25 LSB: 0.025 to 0.037 LSB (bit 5 worst) |
| split switch | 38.00 x 41.19 | 1,565 | split_join_time, at most 60 ns: 18.2 to 39.8 ns |
| share switch | 125.84 x 110.46 | 13,902 | vcm_divider_current, at most 300 nA: 1.6 to 42 nA |

The extracted array keeps one device a unit (1,156 separate MIM instances,
the ring dummies included), so every unit takes its own mismatch draw. Its
top plate carries 151 fF of wiring to everything but the bit plates, 143 fF of
it the edge of each MIM top plate to the substrate as Magic extracts every
unit, so the converter's top_plate_parasitic row (81 fF for sampler and array)
is out of reach and listed as open. The sizing program reads this parasitic
and still finds the 64-unit split group enough at every corner.

![Drawn array, units coloured by bit](plots/cdac_layout.png)

![Drawn split switch](plots/split_switch_layout.png)

![Drawn share switch](plots/share_switch_layout.png)

## Performance

Figures marked model come from the real-number model (model/), whose weights,
parasitics, front-end charge, sampler, offset and noise are measured by
ngspice at the same corner and mismatch sample in the same run (doc/model.md).
Noise figures are estimates from .noise, because ngspice's devices make no
noise in a transient run. doc/results.md has every figure at every corner.

<!-- rows: generated by doc/make_results.py -->
Generated from `make signoff` on commit 4de58da. Least and greatest are over the corners (and samples) at which the row is held, typical is tt where the row is held there.

| Row | Limit | Least | Typical | Greatest | Unit | From | Status |
|---|---|---|---|---|---|---|---|
| dc_codes_tt | at most 3 | 0.857 | 0.857 | 0.857 | LSB | extracted leaves, sampler schematic | pass |
| dc_codes | at most 3 | 0 | 0.857 | 0.857 | LSB | extracted leaves, sampler schematic | pass |
| power | at most 250 | 43.33 | 43.33 | 43.33 | uW | extracted leaves, sampler schematic, controller as kit cells | pass |
| comparator_delay | at most 20 | 1.555 | 2.093 | 9.03 | ns | extracted | pass |
| comparator_noise | at most 600 | 226.2 | 226.2 | 226.2 | uV rms | extracted core and latch schematic, .noise estimate | pass |
| dnl_yield | at least 0.95 | 1 |  | 1 |  | model | pass |
| sndr | at least 56 | 59.99 |  | 60.06 | dB | model | pass |
| sndr_high_supply | at least 59 | 60.05 |  | 60.05 | dB | model | stretch, printed |
| model_agreement | at most 1 | 1 | 1 | 1 | LSB | model against transistors | pass |
| logic_bench | at most 0 | 0 | 0 | 0 |  | RTL | pass |
| logic_reset | at most 0 | 0 | 0 | 0 |  | RTL | pass |
| flow_violations | at most 0 | 0 | 0 | 0 |  | routed controller | pass |
| flow_setup_slack | at least 0 | 2.863 | 2.863 | 2.863 | ns | routed controller | pass |
| flow_hold_slack | at least 0 | 0.2038 | 0.2038 | 0.2038 | ns | routed controller | pass |
| power_mode1 | at most 250 | 37.04 | 37.04 | 37.04 | uW | extracted leaves, sampler schematic, controller as kit cells | pass |
| power_code_mode1 | at least 631, at most 637 | 635 | 635 | 635 |  | extracted leaves, sampler schematic, controller as kit cells | pass |
| sampler_conduction | at most 500 | 215.9 |  | 272.9 | ohm | sampler schematic, extracted array | pass |
| sampler_flatness | at most 240 | 5.47 |  | 11.96 | ohm | sampler schematic, extracted array | pass |
| sampler_pedestal_gain | at least -0.25, at most 0.25 | -0.03937 | -0.03503 | -0.02532 | % | sampler schematic, extracted array | pass |
| sampler_stress | at most 1 | 1.115 | 1.129 | 1.129 |  | sampler schematic, extracted array | open (signoff/pending) |
| bootstrap_stress | at most 1 | 0.9811 | 0.9811 | 0.9831 |  | sampler schematic, extracted array | pass |
| top_plate_parasitic | at most 81 | 148.9 | 151.4 | 153.6 | fF | sampler schematic, extracted array | open (signoff/pending) |
| dac_msb_settling | at most 40 | 21.15 | 22.46 | 39 | ns | sampler schematic, extracted array | pass |
| sampler_start_charge | at most 166.7 | 30.96 | 39.54 | 52.79 | ns | sampler schematic, extracted array | pass |
| sampler_first_track | at most 1170 | 2.815 | 11.76 | 14.85 | uV | sampler schematic, extracted array | pass |
| power_code | at least 631, at most 637 | 635 | 635 | 635 |  | extracted leaves, sampler schematic, controller as kit cells | pass |
| bootstrap_stress_high_input | at most 1 | 0.9799 | 0.9808 | 0.981 |  | sampler schematic, extracted array | pass |
| comparator_decision | at least 1 | 1 | 1 | 1 |  | extracted | pass |
| latch_noise | at most 150 | 143.5 | 143.5 | 143.5 | uV rms | extracted core and latch schematic, .noise estimate | pass |
| comparator_decision_high_supply | at least 1 | 1 |  | 1 |  | extracted | pass |
| comparator_delay_low_supply | at most 20 | 2.563 |  | 2.563 | ns | extracted | pass |
| comparator_offset | at least -41.1, at most 41.1 | -19.77 |  | 15.2 | mV | extracted | pass |
| dc_codes_mismatch | at most 3 | 0.429 |  | 0.857 | LSB | extracted leaves, sampler schematic | pass |
| split_stress | at most 1 | 1.065 | 1.08 | 1.106 |  | extracted leaves, sampler schematic | open (signoff/pending) |
| dc_sign_case | at most 3 | 0 | 0.071 | 0.5 | LSB | extracted leaves, sampler schematic | pass |
| full_scale_codes | at most 3 | 0.067 | 0.867 | 0.867 | LSB | extracted leaves, sampler schematic | pass |
| dc_codes_mode1_tt | at most 3 | 0.857 |  | 0.857 | LSB | extracted leaves, sampler schematic | pass |
| dc_codes_mode1 | at most 3 | 0 |  | 0.857 | LSB | extracted leaves, sampler schematic | pass |
| dc_sign_case_mode1 | at most 3 | 0 |  | 0.5 | LSB | extracted leaves, sampler schematic | pass |
| full_scale_codes_mode1_tt | at most 3 | 0.867 |  | 0.867 | LSB | extracted leaves, sampler schematic | pass |
| full_scale_codes_mode1 | at most 3 | 0.067 |  | 1 | LSB | extracted leaves, sampler schematic | pass |
| split_stress_mode1 | at most 1 | 1.064 |  | 1.106 |  | extracted leaves, sampler schematic | open (signoff/pending) |
| vcm_divider_current | at most 300 | 1.599 | 12.12 | 42.4 | nA | extracted | pass |
| energy_ratio | at most 0.3 | 0.2641 | 0.2641 | 0.2641 |  | extracted leaves, sampler schematic | pass |
| vcm_start_common_mode | at most 50 | 11.93 |  | 11.93 | mV | extracted leaves, sampler schematic | pass |
| vcm_start_first_code | at most 3 | 0 |  | 0 | LSB | extracted leaves, sampler schematic | pass |
| vcm_start_top_plate_low | at least -0.1 | -0.09486 |  | -0.05271 | V | extracted leaves, sampler schematic | pass |
| vcm_start_top_plate_high | at most 100 | -512.1 |  | -38.48 | mV | extracted leaves, sampler schematic | pass |
| power_up_first_code | at most 3 | 0 |  | 0 | LSB | extracted leaves, sampler schematic | pass |
| power_up_first_code_mode1 | at most 3 | 0 |  | 0 | LSB | extracted leaves, sampler schematic | pass |
| frontend_sndr | at least 58 | 60.4 | 60.64 | 60.64 | dB | extracted leaves, sampler schematic | pass |
| split_hold_order | at least 1 | 8.638 | 11.29 | 18.39 | ns | extracted leaves, sampler schematic | pass |
| split_join_order | at least 1 | 7.415 | 9.843 | 16.41 | ns | extracted leaves, sampler schematic | pass |
| split_track_order | at least 1 | 7.622 | 9.953 | 15.71 | ns | extracted leaves, sampler schematic | pass |
| split_track_lead | at least 20 | 46.47 | 60.62 | 65.83 | ns | extracted leaves, sampler schematic | pass |
| split_join_time | at most 60 | 18.27 | 23.91 | 39.87 | ns | extracted leaves, sampler schematic | pass |
| sndr_mode1 | at least 56 | 59.98 |  | 60.11 | dB | model | pass |
| model_agreement_mode1 | at most 1 | 1 |  | 1 | LSB | model against transistors | pass |
<!-- end of generated rows -->

The row dnl_yield rests on the MIM mismatch of the kit's combined ngspice
models, which sign-off simulates: 0.47 %um / sqrt(area), about 0.23% for a
2 x 2 um unit. The kit's cell model file for cap_mim_m3_1 gives 2.8 %um, six
times as much. At that figure (`make dnl-cell-mim`, 200 samples at ss_cold on
the drawn array of commit 4788648) every sample still passed, with no missing
code, a median worst DNL of 0.25 LSB and a largest of 0.735 LSB, against the
+-0.8 LSB of the row. In 29 of those samples the offset bench met one trial
with no clean decision, whose offset then comes from the bisection's last
bracket.

## Curves

The model's DNL and INL (the worst of the 200 mismatch samples) and its
spectrum at ss_cold, the sampler's Ron and the DC code error come from `make
signoff` on commit 4de58da, on the drawn leaves. The model and
transistor SNDR by corner come from `make model-sine` on 186db4b and `make
sine` on e33dba0, both on the schematic arrays, because no sine record has
been made on the drawn path yet (doc/sine.md). The comparator delay against
overdrive comes from `make comparator-curve` on 4de58da, on the extracted
core, the reference energy from `make energy` on 4de58da, and the routed
controller from the flow bench.

![Model DNL and INL at ss_cold](plots/model_linearity.png)

![Model spectrum at ss_cold](plots/model_spectrum.png)

![Model against transistors](plots/model_against_transistors.png)

![Comparator delay against overdrive](plots/comparator_delay.png)

![Sampler on-resistance](plots/sampler_ron.png)

![DC code error](plots/conversion_error.png)

![Comparator core layout](plots/comparator_layout.png)

![Routed controller](plots/controller_layout.png)

## Limitations

- Keep each input pin at or above 0 V (see above).
- The devices on the boosted nodes stay within 0.985 of VDD, but edge
  overshoot of the sampler's local logic puts up to 1.13 of VDD (schematic) across some
  of its other devices for tens of picoseconds. The split switch's own phase
  logic and its split input overshoot the same way, up to 1.11 of VDD in
  either mode (drawn split switch and arrays, `make signoff` on commit
  4de58da).
- The preamplifier's pole rule holds with thin margin (the tail pole at 10.1
  times the dominant pole at ss_cold), so any change to the drawn core must be
  followed by a new extraction of its wiring and a new sizing run.
- In mode 1 the first conversion after reset starts ten cycles later than in
  mode 0, because of the pumps.
- The samplers are not drawn, and the wires between the leaves are estimates,
  so those figures rest on estimated wire loads.
- The top-plate parasitic of the drawn array (151 fF, of which 143 fF is the
  MIM top-plate edge that Magic extracts for every unit) is above its row of
  81 fF for sampler and array wiring. The split group still spans the full
  scale with room for the comparator's offset at every corner.
