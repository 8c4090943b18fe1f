# Switching modes

The converter has two switching modes that give the same codes. Mode 0 is the
conventional search, where each trial bit swings its bottom plates across the
full VREF. Mode 1 is a merged-capacitor search, where the bottom plates of bits
9 to 1 start every conversion on a common-mode bus (vcm, VREF/2) and each pair
leaves it once, so the reference charge falls to about a quarter.

Select the mode on the controller's `mode` pin. The controller reads it only
while `rst_n` is low, so a change takes effect at the next reset.

## Mode 1 circuit

Each array driver of bits 9 to 1 lets go of its bottom plate while its
`share[k]` line is high. A release device sits in series with each driver
device on the plate side, and both devices of a stack are twice the width of the lone driver
of mode 0, so the drive and the rule that the fall is never faster than the rise
are those of mode 0. The NMOS is gated by a local complement of share[k] that
rises slowly, so that it engages only after d has settled, and the PMOS by the
complement of that complement, so that both engage together when a pair
leaves the bus and both let go within a nanosecond when it returns. Bit 0 and
the dummy are driven as in mode 0 and hold still through a mode 1 conversion.

The share switch sits between the two arrays. One nfet_01v8_lvt a plate joins
the plate to the vcm bus while share[k] is high (10/0.15 um for bit 9, halved
per bit to the bin minimum). The bus has about 20 pF of MIM decoupling and is
held at VREF/2 against leakage by two equal diode-connected pfet_01v8_lvt of
0.42/20 um in series, each with its body on its own source, which draw a few
nanoamperes. While rst_n is low a tap of two 5 kOhm res_high_po resistors,
switched from VREF and to vss by rst_n, sets the bus to VREF/2 with a time
constant of about 60 ns, and it draws nothing once rst_n is high.

| Phase | share[k] | Bottom plates of bit k |
|---|---|---|
| tracking (cycles 0 and 1) | high | both on vcm |
| after decision D(k) | falls | P to vss and N to VREF when D(k) is 1, the opposite when 0 |
| next tracking | high | both back on vcm, with equal and opposite charge |

The divider is far too weak to charge the bus at power-up, and the reset tap
sets the bus but not the top plates, which the samplers charge only once they
track. After reset and the four hold cycles, the controller therefore runs
five pumps while the samplers track: for one cycle share[9:1] is low and the register at mid-code drives
every pair apart, and for the next cycle the pairs are shared. Each pump moves
the bus about halfway to VREF/2 by charge sharing, so the first conversion
starts ten cycles later than in mode 0. At mid-code bit 9 steps against bits 8
to 1 on each side, so once the bus has settled each top plate moves by two
units at a pump edge. An all-ones pump code (1111111110) moved nearly the whole
array by VREF/2 at once and drove the top plates past the rails (doc/failures,
"Controller: the all-ones pump kicked the top plates past the rails").

## Figures

Every figure below is from the drawn arrays, split switch, share switch and
comparator core (extracted) with the samplers from their schematic, in `make
signoff` on commit 4de58da (conversion, energy, vcm_start, vcm_start_swing and
share_switch benches). The codes of mode 1 equal those of mode 0 at every
corner for all eleven inputs of the conversion bench but two: at tt the fifth
DC input gives 573 in mode 1 and 574 in mode 0, and at ss_cold the first gives
84 in mode 1 and 85 in mode 0.

| Figure (conversion bench) | tt | ss_cold | ss_hot | ff_hot | Limit |
|---|---|---|---|---|---|
| DC code error after the two-point fit, mode 1 | 0.857 | 0.857 | 0.000 | 0.000 | at most 3 LSB |
| +0.3 V sign case, mode 1 | 0.071 | 0.357 | 0.000 | 0.500 | at most 3 LSB |
| +-1.19 V end cases, mode 1 | 0.867 | 1.000 | 0.067 | 0.600 | at most 3 LSB |
| worst split switch terminal pair over VDD, mode 1 | 1.079 | 1.106 | 1.097 | 1.064 | at most 1, not met |
| bus level at the first hold edge, mode 1 | 0.592 V | 0.592 V | 0.593 V | 0.591 V | |

The reference energy at tt (energy bench, Cu = 9.245 fF) is 2518.1 Cu VREF^2
a conversion in mode 0 (2520.3 with the divider) and 665.1 in mode 1 with the
divider's 2.2, a ratio of 0.264 against the ideal 0.25 and the limit of 0.30.
The drawn arrays' bottom-plate wiring raises both modes by about half over the
schematic arrays (1630.1 and 454.5 Cu VREF^2, ratio 0.279, in the clean-clone
CI run of commit e670060). Without the divider the ratio is 0.263 on the drawn
arrays and 0.262 on the schematic ones, so the lower ratio comes from the new
divider, which costs 2.2 Cu VREF^2 a conversion in place of 27.1.

The divider draws 12.1 nA at tt, 1.6 nA at ss_cold, 8.5 nA at ss_hot and 42.4
nA at ff_hot (share_switch bench), and the share devices' leakage moves the bus
by at most 3.9 mV (tt). From a discharged bus and top plates at ss_cold
(vcm_start bench), the reset tap has the bus at 0.607 V when rst_n rises, it
stands at 0.591 V at the first hold edge, the top-plate common mode at the
first conversion's LSB trials is 11.9 mV from the input's (3.3 mV at the
fourth conversion), and the first code of +0.45 V, 695, equals the fourth.

At the ends of full scale (vcm_start_swing bench, inputs of +1.19 V and -1.19
V from a discharged bus and top plates), the top plates stay between -0.095 V
and 38.5 mV below VDD at ss_cold, and between -0.053 V and 0.51 V below VDD at
ff_hot, from the first pump through the first conversion. The split switch's
worst pair through the pumps is 1.063 of VDD at ss_cold.

With the register at mid-code through the pumps, each top plate steps by two
units at a pump edge, and the split switch's worst pair in mode 1 (1.064 to
1.106 of VDD) is at the level of mode 0 (1.065 to 1.106). The row stays
missed in both modes and stands on the pending list as out of reach.

## Benches and rows

| Bench | What it runs | Rows |
|---|---|---|
| conversion at `mode = 1` | the conversion bench with the merged-capacitor search | dc_codes_mode1_tt, dc_codes_mode1, dc_sign_case_mode1, full_scale_codes_mode1_tt, full_scale_codes_mode1 |
| conversion at `mode = 1` | terminal voltages of every split switch device, the pumps included | split_stress_mode1 (pending) |
| share_switch | the share switch alone with every share line low, out of reset, and the plates as a conversion leaves them, current from VREF and the bus level, a few seconds | vcm_divider_current |
| energy | the share_switch bench, then the conversion bench in both modes at tt, VREF charge over the eight DC inputs, printed in Cu VREF^2 with their ratio, about 5 minutes | energy_ratio |
| vcm_start | mode 1 at ss_cold from a discharged bus and discharged top plates, four conversions of +0.45 V | vcm_start_common_mode, vcm_start_first_code |
| vcm_start_swing | mode 1 at ss_cold and ff_hot from a discharged bus and discharged top plates, the pumps and one conversion of +1.19 V and of -1.19 V | vcm_start_top_plate_low, vcm_start_top_plate_high |
| power_mode1 | sar_core with the kit-cell controller in mode 1 at tt, two conversions of +0.3 V after the warm-up and the pumps, the divider counted, about 15 minutes | power_mode1, power_code_mode1 |

Run one bench in mode 1 with `--at mode=1`, for example:

    signoff sim signoff/backstay_sar.toml conversion --corner ss_cold --samples 0 --at mode=1

The energy figure of mode 0 leaves out the charge of the vcm divider, taken
from the share_switch bench at the same corner. Mode 1 is counted with
everything that VREF supplies, so the divider counts against mode 1 alone.
The start-up bench compares the first code with the fourth code of the same
input, which the converter makes once its bus has settled.
