# Real-number model of the converter

model/sar_adc_model.sv models everything analog in the converter (samplers,
arrays, split switch and comparator) as charge on the two top plates, and is
driven unchanged by rtl/sar_ctrl.sv. Its parameters come from short ngspice runs
of the blocks at the corner or mismatch sample of the bench that uses it, so
the model is only as good as those runs, and it says where it estimates. Use it
for records too long for transistors: DNL over every code, long spectra, and
mismatch yield.

## Equations

Each side s (P or N) has a top plate at voltage v_s around the 0.6 V common
mode V_cm. The differential top-plate voltage is v_d = v_P - v_N.

While `sample` is high, each top plate tracks its source through the source
resistance and the sampler, into the sampled node (the array without the LSB
group, its wiring and the comparator input):

    C_main,s dv_s/dt = (v_src,s - v_s) / (R_source + Ron(v_s))
    v_src,P = V_cm + v_in/2,  v_src,N = V_cm - v_in/2,  C_main,s = C_total,s - C_lsb,s

The model steps this with an exponential update every `track_step_ns`, with the
input taken half a step after the harness moves it.

On the falling edge of `sample` the sampled node keeps its charge, together
with the nonlinear input charge q_s(v_d), the sampler pedestal and a kT/C draw:

    Q_s = C_main,s (v_s - V_cm) + q_s(v_d) + q_ped(v_s) + C_lsb,s (v_lsb - V_cm) + n_s
    n_s ~ N(0, k T C_main,s)

The LSB group holds C_lsb,s (v_lsb - V_cm), where v_lsb is the level that the
short left on both LSB plates when split last rose. Split falls with sample in
the controller, and the split switch opens the short only after the sampler has
opened, so the hold takes split from the last tracking step.

On every falling clock edge with split and sample low, the group is joined and
the top plates follow from charge conservation on each side, with register R:

    C_total,s (v_s - V_cm) + q_s(v_d) = Q_s + sum_k w_s,k (b_s,k(R) - b_s,k(mid-code))
    b_P,k = 1 - R[k],  b_N,k = R[k]

where w_s,k is the charge that bit k's driver pushes onto the top plate when its
bottom plate rises from vss to its high level. In general the sum runs over
w_s,k (b_s,k - b_s,k(hold)), with each level taken at the hold. The two equations are solved by
six fixed-point steps on v_d, which converge because q_s changes by a few fC
against pF of linear capacitance. The held decision is

    comp = (v_d - V_os + n_c > 0),  n_c ~ N(0, sigma_preamp^2 + sigma_latch^2)

### Mode 1

In the merged-capacitor search (mode 1) a bottom plate has three levels. While
share[k] is high both plates of bit k sit on the vcm bus, so
b_s,k = v_bus / VREF, and otherwise they follow R as above. The hold takes
every level with the bus as it is then, so a bus that stays put moves no
charge, and a bus that drifts moves both top plates alike.

The bus is one node of capacitance C_bus (the decoupling MIM, the share
switches and the wiring) together with the plates on it, whose capacitance is
w_s,k / VREF for each plate. When plates join the bus they bring the charge of
their driven levels:

    v_bus' = (C_on v_bus + sum of w_s,k b_s,k over the joining plates) / (C_on + sum of w_s,k / VREF)

where C_on is C_bus with the plates already on it. Plates that leave take no
charge. Between these steps the divider pulls the bus towards its own level
through its Thevenin resistance, with the time constant of C_on. A pair that
returns from complementary levels brings VREF times its capacitance, so the
bus settles at VREF/2 whatever the divider, and from a discharged bus each
pump moves it halfway there when the plates and C_bus are equal. While the LSB
short is on, the shorted LSB plates follow the bottom plates of the bits that
join under them.

`expected_code()` runs the same binary search on the last held charge without
any noise draw. A testbench can call it hierarchically (for example
`converter.expected_code()`) after the falling edge of sample and until sample
rises again, in the mode that the hold shows (every pair on the bus is mode 1,
where pair k leaves the bus for its decided levels and bit 0 stays at its
mid-code level). Call it a little after the edge (the harness waits 1 ns), because
in the edge's own time step the hold may not have run yet. Codes saturate at 0
and 1023.

## Parameters

The parameter file holds one `name = value` line a parameter, with `#` for
comments. Without `+params` the model takes nominal values at tt: binary
weights of the 2 x 2 um unit (9.245 fF at 1.2 V), 135 fF of top-plate parasitic
and 597 fF of LSB group, a linear front end, 160 ohm of Ron, no pedestal, zero
offset, and the tt noise estimates. The parasitic, Ron and noise are rounded
from the block runs at tt.

| Parameter | Unit | Meaning | Run |
|---|---|---|---|
| weight_p0 to weight_p9, weight_n0 to weight_n9 | fC | charge of each bit's driver into a top plate held at 0.6 V, LSB plates tied to it, 80 ns a bit on the extracted arrays | bench/model_weights.spice |
| c_total_p, c_total_n | fF | joined node: array, wiring, sampler, split switch and comparator input, linear part | bench/model_front.spice |
| c_lsb_p, c_lsb_n | fF | LSB group and its wiring | bench/model_front.spice |
| charge_points, charge_vd*, charge_p*, charge_n* | V, fC | nonlinear charge of each sampled node against v_d, comparator biased and latch in reset | bench/model_front.spice |
| ron_points, ron_v*, ron_ohm* | V, ohm | sampler Ron against input | bench/sampler.spice |
| pedestal_points, pedestal_v*, pedestal_fc* | V, fC | charge left by the sampler as it opens | bench/sampler.spice |
| offset_mv | mV | comparator offset at the top plates | bench/offset.spice |
| preamp_noise_uv, latch_noise_uv | uV rms | preamplifier noise and latch noise over the preamplifier gain | bench/noise.spice |
| vref_v | V | VREF at the array | bench/model_front.spice |
| bus_divider_v | V | level of the vcm bus with every pair driven, the divider against leakage | bench/model_front.spice |
| bus_capacitance_ff | fF | vcm bus without plates: decoupling, share switches and wiring | bench/model_front.spice |
| bus_divider_mohm | MOhm | Thevenin resistance of the divider and leakage | bench/model_front.spice |
| bus_start_v | V | bus at time zero, the divider level unless given | fixed |
| temperature_c | C | for kT/C | the corner |
| source_ohm, common_mode_v, track_step_ns | ohm, V, ns | 2000, 0.6 and 1 unless given | fixed |

measure/model_params.py turns each run's print-out into these lines. The front
run drives the top plates from sources with the samplers open, the DAC at
mid-code and the split switch holding the LSB group off, and steps v_d from
-1.4 to +1.4 V in 0.1 V levels. Each side's charge is fitted by a line over
+-1.2 V, and what is left is q_s. Two small steps at 0 V with the group joined
give C_lsb,s from the change of slope. The sampler run measures the pedestal as
a voltage on the whole array, so it is turned into charge on that load (array
capacitance plus the sampler run's cp_ff).

The front run also holds the share switch with every pair driven, and puts
1 pC into the vcm bus from 100 to 201 ns. The bus before the step is the
divider level, the rise gives C_bus, and the slow return between 255 and
1045 ns gives the divider's time constant. The charge that the divider takes
back during the step is under 1% and is corrected for. Because the operating
point of a transient holds the bus at the divider level, the model starts the
bus there, as the conversion deck does.

MIM mismatch is drawn per instance. In two mismatch samples of model_dnl at
ss_cold the LSB weight of the P array was 13.4868 and 13.4916 fC, bit 2
54.0799 and 53.8845 fC, against 13.4835 and 53.9306 fC without mismatch, and
the N array differed from the P array in each sample.

### Estimates

- The comparator noise is an estimate from .noise (ngspice devices are silent
  in transient), and kT/C is the textbook figure for the sampled capacitance.
  Both are drawn as seeded Gaussians, one comparator draw a decision.
- model_dnl simulates only the arrays and the comparator offset. It takes the
  joined capacitance as the array plus 60 fF and the LSB group as 64/1024 of
  the array plus 2.6 fF of wiring. These set the gain, not the DNL.
- In mode 1 the bus takes the top-plate common mode as constant, so its
  charge steps leave out the plates' top sides. It has no bottom-plate
  parasitic, which only slows the pumps. The comparator does not depend on
  the common mode in the model, so a bus far from VREF/2 changes no code in
  it, where on transistors the join's dead band can (the vcm_start rows hold
  that case).
- The model has no DAC or preamplifier settling, no kickback, no hold leakage
  and no charge from the split switch's own edges, and it joins the LSB group
  at once, where at 1.5 V the join lags large residues by up to 150 ns.

## Running the model

`make model` builds build/model/model_run with Verilator from
model/model_run.sv, the model and the controller. The harness drives the clock
and reset as the conversion deck does (first conversion at 6.5 periods) and
writes one code a line. It counts the codes that differ from `expected_code()`.

| Plusarg | Meaning |
|---|---|
| `+params=FILE` | parameter file, nominal tt values without it |
| `+switching=0`, `+switching=1` | switching mode that the controller latches in reset, 0 unless given; mode 1 adds the ten pump cycles to the warm-up |
| `+seed=N`, `+noise=0` | seed of the noise draws, or no noise |
| `+mode=dc +inputs=FILE` | one DC input a conversion, changed 30 ns after the falling edge of cycle 11 |
| `+mode=ramp +count=N +start=V +stop=V` | a continuous ramp over N conversions |
| `+mode=sine +count=N +cycles=M +amplitude=V +phase=RAD` | a sine of M cycles in N conversions, from time zero |
| `+out=FILE`, `+step=NS` | code file, and the step at which the input is updated |

The model also builds in Icarus (`iverilog -g2012`) and gives the same codes,
noise draws included (a 64-point sine with seed 3 was compared).

## Benches

| Bench | Runs | Prints | Row |
|---|---|---|---|
| model_sndr | weights, front, sampler, noise and offset decks, then a 4096-point sine (1967 cycles, 240.1 kHz, -1 dBFS) with noise, the same without noise, and the 64-point record of the transistor sine (31 cycles, 242.2 kHz) without noise | sndr_db, sfdr_db, hd3_dbc, enob, sndr_noiseless_db, sndr64_noiseless_db | sndr, sndr_high_supply |
| model_dnl | weights and offset decks of the sample, then a ramp of 32 conversions a code to 1.1 times the full scale, no noise | dnl_pass, worst_dnl_lsb, worst_inl_lsb, missing_codes, offset_mv, offset_undecided | dnl_yield |
| agreement | the conversion deck and the model's parameter decks at tt, then the model on the same eleven inputs without noise | code_difference_lsb over the eight inputs, sign_difference_lsb, end_difference_lsb | model_agreement |

`make model-sine` runs model_sndr at every corner, one at a time.

The command benches run the model in the switching mode of their row. A row
with `at = {mode = 1}` sets SIGNOFF_MODE, which measure/model_runs.py reads, and
the mode parameter of the corner's header, which then replaces the default of
any deck that the bench composes (the conversion deck's `mode = 0`). The rows
sndr_mode1 (ss_cold and ss_hot) and model_agreement_mode1 (tt) are the mode 1
rows of sndr and model_agreement.

## DNL yield

model_dnl was run for the 200 mismatch samples of dnl_yield at ss_cold
(`signoff sim signoff/backstay_sar.toml model_dnl --corner ss_cold -j 2`, commit
33d4f4c, whose model is that of 5ba62fa). Every sample passed, so the yield is
1.0 against 0.95.

| Figure over 200 samples | Lowest | Highest |
|---|---|---|
| worst DNL (LSB) | -0.123 | +0.136 |
| worst INL (LSB) | -0.100 | +0.088 |
| offset (mV) | -17.1 | +7.8 |
| missing codes | 0 | 0 |

In 57 of the 200 samples one trial of the offset search was left undecided, and
the model took the top plates of the last trial (doc/failures, "Model: the
offset search reports no offset for a slow trial at ss_cold"). A sample takes
24.7 s on one core on average (weights deck 4.8 s, offset deck 15.7 s, model
ramp 4.2 s, the rest loading), so the 200 samples take about 10 minutes on 8
cores. On the drawn arrays the weights deck gives each bit 80 ns in place of
40 ns, because the arrays' bit tracks slow the small drivers, and takes 10 to
15 s a sample (model_dnl in `make signoff` on commit 0e66ae9).

## Model against transistors

The transistor records are the 64-point coherent sines of doc/sine.md in
mode 0 (`make sine` on commit bd103eb, -1 dBFS, 31 cycles, 242.19 kHz), which
hold no thermal noise because ngspice devices are silent in transient. The
model figures come from `make model-sine` on commit 07d4e96, whose circuits
are those of bd103eb, and `make model-sine` on commit e06a33f gave the same
figures. The 64-point model record is the same record without
noise, so it is the one to set beside the transistors. The 4096-point record
is 1967 cycles (240.11 kHz) at -1 dBFS, and the last column holds the noise
estimates (kT/C, preamplifier and latch, seed 1).

| Corner | Transistors, 64 points (dB) | Model, 64 points, no noise (dB) | Difference (dB) | Model, 4096 points, no noise (dB) | Model, 4096 points, with noise (dB) | HD3 with noise (dBc) |
|---|---|---|---|---|---|---|
| tt | 60.63 | 60.47 | -0.16 | 60.47 | 59.87 | -78.1 |
| ss_cold | 60.80 | 60.27 | -0.53 | 60.43 | 59.98 | -80.9 |
| ss_hot | 60.90 | 61.01 | +0.11 | 60.50 | 59.93 | -82.7 |
| ff_hot | 60.23 | 60.71 | +0.48 | 60.47 | 59.85 | -79.7 |

Model and transistors agree within 0.53 dB at every corner, inside the 1.5 dB
that would call for a mechanism the model lacks. A 64-point record resolves
its SNDR to a few tenths of a dB, so the differences are of the size of the
record's own spread. The first drawn core (commit e33dba0, three tail units)
gave 60.47, 60.51, 60.57 and 60.35 dB on transistors and 60.22, 60.51, 60.09
and 60.69 dB in the model at the same corners. At ss, 1.9 V, 0 C (the stretch
row) the model gives 59.96 dB with noise in the clean-clone CI run of commit
e670060.

The agreement bench gives the transistor codes exactly at all eleven inputs
(eight across full scale, +0.3 V and +-1.19 V). Its row is held at tt, and the
same bench was also run at ss_cold and ff_hot on commit 5ba62fa, with the same
result.

| Corner | Transistor and model codes, -1.05 V to +1.05 V, then +0.3, +1.19, -1.19 V |
|---|---|
| tt | 86, 208, 330, 451, 573, 695, 817, 938, 634, 995, 30 |
| ss_cold | 87, 208, 330, 451, 573, 694, 815, 937, 633, 993, 30 |
| ff_hot | 85, 207, 329, 452, 574, 696, 818, 940, 635, 997, 28 |

## Mode 1 against mode 0

The figures below come from `signoff sim signoff/backstay_sar.toml model_sndr`
at ss_cold and ss_hot with `--at mode=0` and `--at mode=1`, and from the
agreement bench at tt, on commit a057c82 (the controller with the mid-code
pump, and the circuits of a16d171). Every figure is model, with its parameters
from schematic block runs and the extracted comparator core, and the
4096-point records hold the noise estimates (seed 1).

| Corner | Mode 0 SNDR (dB) | Mode 1 SNDR (dB) | Mode 1, no noise (dB) | Mode 1 HD3 (dBc) |
|---|---|---|---|---|
| ss_cold | 60.06 | 60.10 | 60.39 | -78.9 |
| ss_hot | 59.97 | 59.93 | 60.34 | -78.2 |
| ss_cold at 1.9 V | 60.10 | 60.01 | 60.38 | -76.7 |
| ss_hot at 1.9 V | 60.07 | 59.98 | 60.50 | -79.0 |

| Corner | vcm bus level (V) | Bus capacitance (pF) | Divider and leakage (MOhm) |
|---|---|---|---|
| tt | 0.5997 | 20.18 | 1.55 |
| ss_cold | 0.5998 | 22.66 | 1.75 |
| ss_hot | 0.5987 | 22.60 | 0.88 |

The pumps and the returns hold the bus at VREF/2 within 0.1 mV in the model.
The sine starts at time zero, and mode 1 starts converting ten cycles later
because of the pumps, so the two records sample different instants and their
noise draws fall differently. The two modes differ by at most 0.09 dB. On
transistors the bus was at 0.593 V at the first hold edge (conversion bench in
mode 1, ss_cold, commit a057c82), against 0.600 V in the model, which has no
charge from the share switches' own edges and no bottom-plate parasitic. The
model's comparator does not see the common mode, so that difference moves no
code in it.

In mode 1 the agreement bench at tt gives the transistor codes exactly at all
eleven inputs, the same codes as mode 0 (86, 208, 330, 451, 573, 695, 817, 938,
then 634, 995 and 30), so model_agreement_mode1 reads 0 LSB.

