# backstay-sar datasheet

backstay-sar is a 10-bit, 500 kS/s differential SAR ADC in SKY130. It converts
a +-1.2 V differential input at a 0.6 V common mode, driven through up to
2 kOhm, against a 1.2 V reference, from a supply of 1.5 to 1.9 V over 0 to
70 C. The comparator core (preamplifier, latch and bias) is drawn in Magic and
every figure below simulates its extraction. Every other block is simulated
from its schematic, with junction areas on every transistor and estimated wire
loads. The behavioural model is not built yet. The full table by corner is in
doc/results.md, which `make results` writes from the last sign-off run.

## Operation

The controller changes its outputs on the rising edge of the 6 MHz clock. The
latch clock is the inverted clock, so the comparator resets while the clock is
high and decides on its falling edge.

| Cycle | Sampler | DAC register | Comparator |
|---|---|---|---|
| 0, 1 | tracking | mid-code (1000000000) | ignored |
| 2 | holding | mid-code | decides bit 9 |
| 3 to 11 | holding | bit k kept or cleared, bit k-1 set | decides bits 8 to 0 |
| 0 of the next | tracking | mid-code | bit 0 captured, code and done updated |

The bottom plates of bit k are at VREF in the P array when register bit k is 0
and in the N array when it is 1, so the top-plate common mode stays at the
input common mode. While the sampler tracks, the 64 lightest units of each
array (bits 0 to 5 and the dummy) are kept off the sampled node by the split
switch and shorted P to N. They rejoin the top plate after the sampler has
opened. The input is therefore sampled on 960 units plus the top-plate
parasitic, while the DAC steps with all 1024 units, so the full scale reaches
past +-1.2 V at every corner with room for the comparator's untrimmed offset.
The split group is let go on the falling clock edge of cycle 11, once bit 0 is
held, half a cycle before the register returns to mid-code, so that return
never reaches the joined LSB plates.

## Blocks

| Block | Contents |
|---|---|
| sampler | nfet_01v8_lvt (6/0.15) beside pfet_01v8 (2/0.15). The NMOS gate is boosted from a 10 x 10 um MIM that is charged while holding from a local rail about 3% below VDD. A small latch between the plates of the boost capacitor takes the gate down to the bottom plate at the hold edge, and the boosted devices sit in a p-well whose body follows the input |
| cdac | 1024 unit cap_mim_m3_1 of 2 x 2 um a side, each its own instance, bit k as 2^k units, and one inverter per bit between vref and vss (the MSB driver is pfet_01v8 24/0.15 and nfet_01v8 6.67/1, so no falling edge outpaces the rising one) |
| split_switch | transmission gates joining the LSB group to each top plate, an nfet_01v8_lvt short between the two LSB groups, and poly-resistor and MIM delays that give the break-before-make phases from the controller's split output |
| preamp | nfet_01v8_lvt pair (4 x 4.0/0.5 a side) in weak inversion, pfet_01v8_lvt diode loads (1.16/1.5), 3 x 3 um output MIMs, cross-coupled dummies that cancel the pair's gate-drain charge, and a tail of three nfet_01v8 1/1 units from the 1 uA bias |
| latch | StrongARM with an nfet_01v8_lvt input pair (4/0.5), buffered into a NAND SR latch that holds the decision through the reset; once it has decided, a transmission gate equalises the preamplifier outputs until the next reset |
| bias | nfet_01v8 1/1 diode, the same length as the tail, and a 28 x 28 um MIM on the tail gate line as a filter |
| sar_ctrl | register R and a 12-state cycle counter, 124 kit cells after synthesis |

## Results

From the `signoff run` of both configurations in a clean-clone CI run of commit
e33dba0. The comparator core is its Magic extraction, every other block its
schematic.

| Figure | Limit | tt | Worst corner | Netlist |
|---|---|---|---|---|
| DC code error after a two-point fit | at most 3 LSB | 0.71 | 0.71 (tt) | schematic, extracted comparator |
| +-1.19 V against the fitted line | at most 3 LSB | 0.80 | 0.80 (tt) | schematic, extracted comparator |
| +0.3 V against the fitted line | at most 3 LSB | 0.29 | 0.43 (ss_cold) | schematic, extracted comparator |
| SNDR implied by the front end's static transfer | at least 58 dB | 60.40 | 60.35 (ff_hot) | schematic, extracted comparator |
| front-end INL, largest | | 0.09 | 0.12 (ff_hot) | schematic, extracted comparator |
| codes spanned by +-1.2 V | | 973.6 | 971.3 (ss_hot) | schematic, extracted comparator |
| comparator delay | at most 20 ns | 2.33 | 9.33 (ss_cold) | extracted |
| comparator offset, mean +-3 sigma of 30 samples | within +-49.3 mV | -16.9 to 13.9 | | extracted |
| comparator noise at the input | at most 600 uV rms | 185 | | extracted, .noise estimate |
| latch noise over preamplifier gain | at most 150 uV rms | 141 | | latch schematic, .noise estimate |
| total power, reference included | at most 250 uW | 38.4 | | schematic, controller as kit cells |
| VREF power | | 6.86 | | schematic |
| sampler Ron, 0 to 1.2 V | at most 500 ohm | 159 | 287 (ss_hot) | schematic |
| sampler Ron spread | at most 240 ohm | 4.2 | 13.1 (ss_hot) | schematic |
| pedestal slope against input | within +-0.25% | -0.027 | -0.032 (ss_cold) | schematic |
| top-plate parasitic, sampler and array | at most 81 fF | 76.6 | 77.1 (ss_hot) | schematic |
| MSB settling to 0.5 LSB, slower edge | at most 40 ns | 15.0 | 26.9 (ss_hot) | schematic |
| largest terminal voltage of a boosted device over VDD | at most 1.0 | 0.982 | 0.985 (ss_cold) | schematic |
| largest terminal voltage of any sampler device over VDD | at most 1.0 | 1.120 | 1.145 (ss_cold) | schematic, not met |
| largest terminal voltage of any split-switch device over VDD | at most 1.0 | 1.068 | 1.071 (ss_hot) | schematic, not met |
| bootstrap charge from empty to 95% | at most 166.7 ns | 39.4 | 52.6 (ss_hot) | schematic |

The transistor-level sine (doc/sine.md, `make sine`, commit e33dba0) gives an
SNDR of 60.47 dB at tt and 60.35 to 60.57 dB over the other corners for a
-1 dBFS sine at 242 kHz.

![Sampler on-resistance](plots/sampler_ron.png)

![DC code error](plots/conversion_error.png)

![Comparator core layout](plots/comparator_layout.png)

## Limitations

- Keep each input pin at or above 0 V. Below it the sampler's rail-fed
  devices see more than VDD (1.05 of VDD at -0.1 V, slow, 0 C).
- The devices on the boosted nodes stay within 0.985 of VDD, but edge
  overshoot of the sampler's local logic puts up to 1.145 of VDD across some
  of its other devices for tens of picoseconds. The split switch's own phase
  logic overshoots the same way, up to 1.07 of VDD.
- The preamplifier's tail node sits at about 8.5 times its dominant pole with
  the drawn wiring, short of the ten times that every non-dominant pole must
  keep.
- Linearity yield, SNDR and the agreement of model and transistors need the
  behavioural model, which is not built yet. The transistor-level sine record
  (doc/sine.md) gives 60.3 to 60.6 dB at the four corners.
- Noise figures are estimates from .noise, because ngspice devices make no
  noise in a transient run.
