# backstay-sar

backstay-sar is a 10-bit, 500 kS/s differential SAR ADC, delivered as hard IP
in SKY130 for a wearable patch chip. It digitises multiplexed biopotential and
PPG channels from a supply of 1.5 to 1.9 V over 0 to 70 C. The inputs are
sampled on the top plates of two binary MIM arrays through bootstrapped
transmission gates. A static preamplifier and a StrongARM latch compare the two
top plates, and a synchronous controller in SystemVerilog runs the binary
search over ten clock cycles. Two switching modes give the same codes: the
conventional search (mode 0), and a merged-capacitor search whose bottom
plates start each conversion on a VREF/2 bus (mode 1), which draws about a
quarter of the reference charge. The preamplifier and its bias are sized by a
Python program that builds the design equations hierarchically, from devices
through structures and stage subblocks to the stage. The arrays, the split
switch, the share switch and the comparator core are drawn in Magic, and
every bench simulates their extractions; the samplers are still schematic.

```
         2k                  sample
 inp ──/\/\──[ TG + boost ]──┬── top_p ───────────────┬──────────────────┐
                             │                        │    ┌─────────────┴─────┐
                      ┌──────┴──────┐   ┌──────────┐  │    │ comparator        │
         dp[9:0] ────►│ cdac P      ├───┤  split   ├──┘    │ preamp, StrongARM ├── decp ─┐
                      │ 960 + 64    │   │  switch  │       │ SR latch, bias    │         │
         dn[9:0] ────►│ cdac N      ├───┤          ├──┐    └─────────────┬─────┘         │
                      └──────┬──────┘   └──────────┘  │     clk_b, ibias │               │
         2k                  │                        │                  │               │
 inn ──/\/\──[ TG + boost ]──┴── top_n ───────────────┴──────────────────┘               │
                                                                                          │
 share[9:1], rst_n ──► share switch: bottom plates of bits 9 to 1 to vcm (20 pF, VREF/2)  │
                                                                                          │
 clk, rst_n, mode ──► sar_ctrl ──► sample, split, dp, dn, share, code, done ◄──── comp ◄──┘
```

Drawn in Magic and simulated from their extractions: both cdac arrays, the
split switch, the share switch and the comparator. Still schematic: the two
samplers (TG + boost) and the wires between the blocks.

## Using the converter

Drive the converter as the table gives. A conversion takes twelve periods of
the 6 MHz clock. The first two track the input with the DAC at mid-code, and
the next ten decide bits 9 to 0. The code is offset binary, so code 512 is near
0 V differential. `done` is high for the clock cycle after each new code.

| Pin | Direction | Use |
|---|---|---|
| inp, inn | input | differential input, +-1.2 V full scale at 0.6 V common mode, driven through up to 2 kOhm; each pin must stay at or above 0 V |
| vref | input | 1.2 V reference; it supplies the DAC's bottom-plate drivers and, in mode 1, the vcm divider |
| ibias | input | 1 uA into the pin |
| clk | input | 6 MHz clock; outputs change on its rising edge and the latch decides on its falling edge |
| rst_n | input | asynchronous reset, active low; hold it low for at least 375 ns, while the share switch's reset tap sets the vcm bus |
| mode | input | switching mode, 0 for the conventional search and 1 for the merged-capacitor search; read only while rst_n is low |
| code[9:0] | output | last conversion result |
| done | output | high for one cycle after each update of code |
| vdd, vss | supply | 1.5 to 1.9 V |

Keep each input pin at or above 0 V, even when the differential input goes past
full scale. Below 0 V the bootstrap's bottom plate follows the pin while the
devices fed from its rail stay near VDD, so at 1.5 V those devices see more than
VDD (1.05 of VDD at -0.1 V, slow, 0 C). Up to 1.3 V on a pin is safe.

While `rst_n` is low the sampler is held open, so that its bootstrap capacitor
charges. After release the controller waits four cycles before its first track
phase, so the first conversion after reset is valid. This holds after power-up
too. With vdd, VREF and the bias ramped together from 0 V in 1.07 us or 20 us
and `rst_n` released 400 ns after the ramp, the first code equals the third at
every corner in both modes. There is no trim, so the offset is untrimmed.

Set `mode` before you release `rst_n`, because the controller latches it while
reset is low and ignores it afterwards. In mode 1 the four hold cycles are
followed by five pumps (ten cycles) while the samplers track, which charge the
vcm bus to VREF/2 by charge sharing, so the first conversion starts ten cycles
later than in mode 0 and is valid from a discharged bus. doc/modes.md describes
both searches.

## Results

Each figure is the worst over the corners it is judged at (tt 1.8 V 27 C,
ss 1.5 V 0 C and 70 C, ff 1.9 V 70 C). All come from `make signoff` on commit
4de58da. The arrays, the split
switch, the share switch and the comparator core (preamplifier, latch and
bias) are simulated from their Magic extractions in every bench, and the
samplers from their schematic, with junction areas on every device and
estimated wires between the blocks. Model figures come from the real-number
model, whose parameters are measured by ngspice at the same corner or
mismatch sample in the same run (doc/model.md). doc/datasheet.md has every row
with its least, typical and greatest figure, and doc/results.md every figure
at every corner. The column "Schematic" gives the figure of the clean-clone CI
run of commit e670060, before the leaves were drawn.

| Figure | Limit | Result | Schematic | From |
|---|---|---|---|---|
| DC code error after a two-point fit, eight inputs, every corner, mode 0 and mode 1 | at most 3 LSB | 0.857 LSB (tt) in both modes | 0.857 LSB | drawn leaves, sampler schematic |
| DC code error, five mismatch samples at typical | at most 3 LSB | 0.857 LSB | 0.714 LSB | drawn leaves, sampler schematic |
| +0.3 V sign case, mode 0 and mode 1 | at most 3 LSB | 0.500 LSB (ff_hot) | 0.643 LSB | drawn leaves, sampler schematic |
| +-1.19 V end cases, mode 0 and mode 1 | at most 3 LSB | 0.867 LSB (tt), 1.000 LSB (ss_cold, mode 1) | 0.733 LSB | drawn leaves, sampler schematic |
| SNDR implied by the front end's static transfer, -1 dBFS, ideal quantiser | at least 58 dB | 60.40 dB (ss_cold) | 60.36 dB | drawn leaves, sampler schematic |
| Worst bit weight of the drawn array against binary, alone | at most 0.25 LSB | 0.037 LSB (ff_hot) | | extracted array |
| No missing code and DNL within +-0.8 LSB, 200 mismatch samples, ss_cold | at least 95% | 100% (worst DNL 0.19 LSB) | 100% (0.18 LSB) | model |
| SNDR, -1 dBFS sine at 240 kHz, 4096 points, 1.5 V slow at 0 C and 70 C, mode 0 and mode 1 | at least 56 dB | 59.99 dB and 59.98 dB (ss_hot) | 59.93 and 59.91 dB | model |
| SNDR at 1.9 V, slow, 0 C (stretch) | at least 59 dB | 60.05 dB | 59.96 dB | model |
| Model against transistors, eight DC inputs at typical, mode 0 and mode 1 | within 1 LSB | 1 LSB in both modes | 0 LSB | model and transistors |
| Comparator delay, 1.2 mV after a large opposite decision | at most 20 ns | 9.03 ns (ss_cold) | 9.03 ns | extracted |
| Comparator input noise, .noise estimate, typical | at most 600 uV rms | 226 uV rms | 226 uV rms | extracted |
| Latch noise over the preamplifier gain, typical | at most 150 uV rms | 143 uV rms | 143 uV rms | extracted core, latch schematic |
| Comparator offset, 30 mismatch samples at typical, mean +-3 sigma | within +-41.1 mV (the drawn arrays' range) | -19.8 to +15.2 mV | the same | extracted |
| Total power at typical, reference included, mode 0 | at most 250 uW | 43.3 uW (VREF 12.2 uW) | 38.0 uW | drawn leaves, controller as kit cells |
| Total power at typical, reference and vcm divider included, mode 1 | at most 250 uW | 37.0 uW | 34.1 uW | drawn leaves, controller as kit cells |
| Reference energy a conversion, mode 1 over mode 0, eight DC inputs, typical | at most 0.30 | 0.264 | 0.279 | drawn leaves, sampler schematic |
| vcm divider current from VREF, mode 1 | at most 300 nA | 42.4 nA (ff_hot) | 168 nA | extracted share switch |
| Top-plate common mode at the first conversion's LSB trials from a discharged bus, ss_cold | within 50 mV | 11.9 mV, first code 0 LSB from the settled one | 2.79 mV | drawn leaves, sampler schematic |
| Lowest and highest top plate through the start-up from a discharged bus, +-1.19 V, ss_cold and ff_hot | at least -0.1 V, at most 0.1 V above VDD | -0.095 V and 38.5 mV below VDD (ss_cold) | -0.48 V and 0.15 V above VDD | drawn leaves, sampler schematic |
| First code of +0.45 V after vdd, VREF and the bias ramp from 0 V (20 us and 1.07 us), against the third, every corner, mode 0 and mode 1 | at most 3 LSB | 0 LSB | | drawn leaves, sampler schematic |
| Controller testbench around the model, both modes, failed checks | none | 0 | 0 | RTL |
| Controller outputs unknown after reset, Icarus, both modes | none | 0 | 0 | RTL |
| Routing and antenna violations of the routed controller | none | 0 | 0 | OpenROAD flow |
| Worst setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 2.86 ns and 0.204 ns | the same | OpenROAD flow, OpenSTA |
| Preamplifier pole rule from the extracted wiring (`python3 -m sizing`) | sizing_ok = 1 | 1 | 1 | sizing equations on the extracted wiring |
| Largest terminal voltage of any sampler device over VDD | at most 1.0 | 1.129 (tt), not met, out of reach | 1.129 | sampler schematic |
| Largest terminal voltage of any split-switch device over VDD, mode 0 and mode 1 | at most 1.0 | 1.106 (ss_cold), not met, out of reach | 1.072 | drawn leaves |
| Top-plate parasitic of sampler and array | at most 81 fF | 153.6 fF (ss_hot), not met, out of reach | 77.1 fF | sampler schematic, extracted array |
| DRC and LVS of every drawn leaf | zero errors, a match | no violation, every leaf matches | comparator only | layout |

The open items are listed in signoff/pending, which CI prints.

## Getting started

You need the tools of the machine image: ngspice 45 with XSPICE and vlnggen,
Verilator, Yosys (with read_slang), Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make, Python 3 with numpy and
pytest, the sky130A kit under `$PDK_ROOT`, KLayout's Python module for the
layout pictures, and `signoff`, the
project's sign-off command. Only `SIGNOFF PASS`, the last line of `signoff
run`, is signed off. `SIGNOFF OPEN` means that every failure is on the pending
list.

Run one conversion at typical in mode 0, which prints its eleven codes in about
three minutes (the rows are judged by `make test`):

    make convert

Run the tests, which are the unit tests and then `signoff run` on every
configuration in signoff/:

    make test

Both commands install the Python packages and build the controller for d_cosim
and as kit cells first.
`.ci/run`, which runs `make test` from a clean clone, took 68 minutes 43
seconds on eight cores (commit 255b12f), with the machine otherwise idle but for
two single-core runs in its first ten minutes. It gave the same figure for every
row as `make signoff` on commit 4de58da. The power bench of mode 1, 20 to 25
minutes on one core, starts once the rows of the specification have their
runs, and sets the end.

## Benches

| Bench | What it runs | Rows |
|---|---|---|
| conversion | sar_core with the controller in d_cosim, eight DC inputs at (2i-9)/8 of full scale, then +0.3 V and +-1.19 V, the terminal voltages of every split switch device, and the VREF charge of the eight DC conversions, in the mode of its `mode` parameter, about 4 minutes a corner | dc_codes_tt, dc_codes, dc_sign_case, full_scale_codes, split_stress, dc_codes_mismatch (five mismatch samples at typical); in mode 1 dc_codes_mode1_tt, dc_codes_mode1, dc_sign_case_mode1, full_scale_codes_mode1_tt, full_scale_codes_mode1, split_stress_mode1 |
| power | sar_core with the synthesised controller as kit cells in mode 0, two conversions of +0.3 V after the warm-up, VREF power apart, about 11 minutes | power, power_code |
| power_mode1 | the same in mode 1, after the warm-up and the pumps, the vcm divider counted, about 15 minutes; both decks include bench/power_common.spice | power_mode1, power_code_mode1 |
| energy | command: the share switch bench, then the conversion deck in both modes at the corner; the VREF charge a conversion of each mode in Cu VREF^2 over the eight DC inputs, the divider counted in mode 1, and their ratio | energy_ratio (tt) |
| share_switch | the share switch alone with every share line low, out of reset, and the plates as a conversion leaves them: the current from VREF of the divider, the reset tap and the share devices' leakage, and the bus level | vcm_divider_current |
| vcm_start | mode 1 from a discharged vcm bus and discharged top plates (the only bench with .ic), four conversions of +0.45 V: the top-plate common mode at the first conversion's LSB trials and its code against the settled one | vcm_start_common_mode, vcm_start_first_code (ss_cold) |
| sampler | one sampler on one cdac: Ron from 0 to 1.2 V, pedestal, MSB settling, top-plate parasitic, terminal voltages of every device from 0 to 1.2 V and at +1.3 V and -0.1 V | sampler_conduction, sampler_flatness, sampler_pedestal_gain, sampler_stress, bootstrap_stress, bootstrap_stress_high_input, top_plate_parasitic, dac_msb_settling |
| sampler_start | one sampler from an empty bootstrap capacitor, four hold cycles, then its first track phase at 0.9 V | sampler_start_charge, sampler_first_track |
| split_switch | the front end across two hold edges: phase order of the split switch and the charge it keeps | split_hold_order, split_join_order, split_track_order, split_track_lead, split_join_time |
| vcm_start_swing | mode 1 from a discharged vcm bus and discharged top plates with inputs of +1.19 V and -1.19 V: the lowest and highest top plate from the first pump through the first conversion, and the split switch's worst terminal pair through the pumps | vcm_start_top_plate_low, vcm_start_top_plate_high (ss_cold, ff_hot) |
| power_up | sar_core with the controller in d_cosim, vdd, VREF and the bias ramped together from 0 V with no initial condition in the time of its `supply_ramp` parameter, `rst_n` released 400 ns after the ramp, three conversions of +0.45 V, in the mode of its `mode` parameter, 2 to 7 minutes a run (the deck shares bench/converter_body.spice with the conversion harness) | power_up_first_code, power_up_first_code_mode1 (20 us and 1.07 us) |
| comparator | 1.2 mV at 0.6 V common mode after a 100 mV opposite decision | comparator_delay, comparator_decision |
| noise | .noise of the preamplifier loaded by the latch, and of the latch at its trip point | comparator_noise, latch_noise |
| offset | the comparator with one mismatch sample, its untrimmed offset at the top plates by a 14-step bisection of single decisions, about 10 s a sample | comparator_offset (30 samples at typical) |
| frontend | samplers, split switch, arrays and the biased comparator without the controller: 41 DC levels across +-1.25 V, each tracked through 2 kOhm, held, and its residue read at the level's ideal code and 4 codes away; the static transfer, its INL and the SNDR it implies for a -1 dBFS sine with ideal quantisation, about 3 minutes a corner | frontend_sndr |
| model_sndr | command: the weights, front-end charge and vcm bus, sampler, noise and offset decks at the corner, then the real-number model on a 4096-point coherent sine at -1 dBFS and 240 kHz with its noise estimates | sndr (ss_cold, ss_hot), sndr_high_supply (stretch, ss_cold at 1.9 V), sndr_mode1 (ss_cold, ss_hot) |
| model_dnl | command: the weights and offset decks of one mismatch sample, then the model on a ramp of 32 conversions a code past the corner's full scale, histogram DNL and INL | dnl_yield (200 samples at ss_cold) |
| agreement | command: the conversion deck and the model's parameter decks at typical, then the model on the same inputs, in the row's mode | model_agreement, model_agreement_mode1 |
| logic | command: sar_ctrl around the model in Verilator in both modes (codes against the model's own search, done, split and share timing, the pumps, reset at every cycle, a mode change during reset) and the Icarus reset test in both modes | logic_bench, logic_reset |
| flow | command: the stock OpenROAD flow on sky130_fd_sc_hd, then OpenSTA at the slow and fast corners with 5% derate | flow_violations, flow_setup_slack, flow_hold_slack |

`make model` builds the real-number model with Verilator (also part of the
build), and `make model-sine` runs it on the sine at every corner for
doc/model.md, its user guide. `make tb` builds the controller's testbenches,
`make flow` runs the controller through the OpenROAD flow outside sign-off
(flow/README.md), and `make comparator-curve` runs the comparator's delay
against overdrive at every corner.

Four leaves are drawn, each by a Magic script of its own in layout/ (`make
layout`), with a few drawing primitives in layout/draw.tcl, and every bench
above simulates their Magic extractions. Each has a configuration of its own
that holds it to zero DRC errors, an LVS match and one row on the block alone
at every corner, and `make layout-plot` draws their pictures into doc/plots.

| Leaf | Script | Size (um) | Configuration | Bench and row on the block alone |
|---|---|---|---|---|
| comparator core | layout/comparator.tcl | 74.58 x 76.96 | signoff/comparator_core.toml | comparator: comparator_delay_extracted |
| cdac, one array | layout/cdac.tcl | 205.74 x 162.18 | signoff/cdac.toml | cdac (the array alone, each bit's charge against binary and the top-plate parasitic): cdac_weight_error |
| split switch | layout/split_switch.tcl | 38.00 x 41.19 | signoff/split_switch.toml | split_alone (the switch on MIM loads of the arrays' size): split_join_time, split_alone_join_order, split_alone_track_order |
| share switch | layout/share_switch.tcl | 125.84 x 110.46 | signoff/share_switch.toml | share_switch: vcm_divider_current |

`make dnl-cell-mim` runs the model's DNL yield at ss_cold with the MIM mismatch
of the kit's cell model file (2.8 %um) in place of the combined models' 0.47
%um that sign-off simulates (doc/datasheet.md), and `python3 -m
measure.quantiser_spread` gives the SNDR spread of a short coherent record
through an ideal quantiser (doc/sine.md).

`make sine` runs the conversion on a 64-point coherent sine at -1 dBFS and
242 kHz at every corner in both modes on transistors (bench/sine.spice, eight
runs of 20 to 40 minutes each on eight cores), too long for CI. doc/sine.md
records its last run. `make energy` runs the energy bench at every corner
(doc/modes.md).

`python3 -m sizing` runs the error budget and the sizing program, and prints the
predicted gain, bandwidth and headroom at 1.5 V, slow, 0 C and at typical. It
reads the drawn core's wiring capacitance and the drawn array's top-plate
parasitic from sizing/wiring.toml, which `python3 -m sizing.wiring` writes
from their extractions, and ends with
`sizing_ok = 1` when every line of the budget and every pole rule holds.
`make results` writes doc/results.md and the plots in doc/plots/ from the last
sign-off run, and needs matplotlib.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuit/ | one subcircuit a file (sampler, cdac, split_switch, share_switch, preamp, latch, bias, comparator, sar_core), and make_cdac.py, which writes cdac.spice |
| rtl/ | sar_ctrl.sv and its d_cosim wrapper |
| model/ | the real-number model of the analog part and its run harness |
| tb/ | the controller's testbench around the model and the Icarus reset test |
| bench/ | ngspice decks, the converter harness they share, make_frontend.py (which writes frontend.spice), the kit characterisation deck of the sizing program, records.toml for `make sine`, and crossings/crossings.toml for the passive corner crossings |
| sizing/ | error budget, equations, kit characterisation, preamplifier sizing, and the drawn core's wiring and the drawn array's top-plate parasitic with their generator |
| measure/ | measurements run after ngspice and the model: the DC fit, the conversion's code error, the front-end transfer, the spectrum of a coherent record, DNL and INL, the model's parameters from the block runs, the testbench counts and the flow's reports |
| layout/ | one Magic script for each drawn leaf (comparator, cdac, split_switch, share_switch), the drawing primitives they share (draw.tcl), and the scripts of their pictures |
| flow/ | the ORFS configuration, SDC and flow script of the controller, and the synthesis to kit cells with its SPICE netlist writer for the power bench |
| signoff/ | the configurations (the converter, and each drawn leaf), the corners that the leaves share (leaf_corners.toml), the copied limits files and the pending list |
| tests/ | pytest, with cases/ and the planted faults in faults/ |
| doc/ | datasheet, design review, design failure notes, results and plots, the switching modes (modes.md), the model's guide (model.md), the sine records (sine.md), the mismatch runs (mismatch.md) and the corner crossings (crossings.md) |
