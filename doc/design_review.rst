Design review
=============

The architecture of backstay-sar was reviewed before any design work, and again in a
second round that worked cases through the architecture and the requirements. Each
finding below gives the failing case, its severity, the fix or the reason for
none, and the test or run that covers it. Thresholds quoted come from the
sizing program's characterisation of the kit at ss, 0 C. No limit of the
specification was eased for any fix.

First round
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At 1.5 V, slow, 0 C a plain transmission gate leaves a dead band between
       about 0.8 V (NMOS off) and 1.0 V (PMOS not yet on). Ron reaches several
       kOhm there and the tracking error costs more than 10 dB of SNDR.
     - serious
     - The NMOS gate is bootstrapped to VDD above the input while tracking,
       from a kit MIM charged while holding. The pfet_01v8 stays in parallel.
     - sampler bench at ss_cold and ss_hot (rows sampler_conduction and
       sampler_flatness), terminal voltages at every corner (rows
       bootstrap_stress and sampler_stress), sndr rows once the model is built
   * - DR-2
     - A pfet_01v8 diode load sets the preamplifier output near 0.5 V at
       ss_cold, below the threshold of the latch's input pair, so the latch
       starts every decision starved.
     - serious
     - pfet_01v8_lvt loads, an nfet_01v8_lvt latch pair at L of 0.5 um or
       more, and a sizing program that checks the output common mode and the
       latch margin at ss_cold.
     - comparator bench at ss_cold, the sizing program's headroom print and
       its tests against ngspice
   * - DR-3
     - The charge left on the top plate when the sampler opens grows with the
       input, a gain error of up to about 1 LSB at 7/8 of full scale that the
       model would miss.
     - serious
     - The sampler bench measures the pedestal against input at each corner,
       and the model is to apply it as it applies Ron(V).
     - sampler bench (pedestal figures), model_agreement once the model is
       built
   * - DR-4
     - Budgets used the typical capacitance, while the slow corners run cap
       high and ff_hot cap low.
     - minor
     - Each budget line holds at its corner's capacitance.
     - dc_codes at every corner, sizing program budget
   * - DR-5
     - The timing table dropped bit 0.
     - minor
     - Cycles 3 to 11 decide bits 8 to 0.
     - conversion codes (bit 0 is used by the fit)
   * - DR-6
     - With the register wired straight to the N inverters the residue changes
       sign and every positive input converts to 1023.
     - minor
     - dp = R and dn = not R, so the P plate of bit k is at VREF when R[k] is 0
       and the N plate when R[k] is 1.
     - the +0.3 V sign case of the conversion bench
   * - DR-7
     - Comparator noise ignored the latch and the low preamplifier gain.
     - minor
     - Gain floor of 3 and load floor in the sizing program, and the latch's
       .noise estimate divided by the gain is printed beside the preamplifier's.
     - noise bench
   * - DR-8
     - Reference energy was counted twice.
     - minor
     - Corrected. The power bench prints VREF power apart.
     - power bench
   * - DR-9
     - Every dnl_yield sample would print the same pass flag.
     - minor
     - model_dnl is to print each sample's worst DNL and offset beside the flag.
     - dnl_yield, once the model is built

Second round
------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The extracted-comparator rows run on a schematic with no extracted
       wiring, so a slow layout or a DRC or LVS error would pass.
     - serious
     - The schematic keeps its wire estimates until the core is drawn. The
       drawn core gets a configuration of kind analog with DRC, LVS and both
       comparator rows on the extracted netlist. Not built yet, and listed as
       open.
     - comparator and noise benches on the schematic with wire estimates
   * - R2-2
     - The DAC's range is VREF x Ctot/(Ctot + Cp), so any top-plate parasitic
       clips the converter inside its +-1.2 V full scale. With about 0.17 pF a
       side the +-1.19 V inputs converted to 1023 and 0, 22 to 41 LSB off the
       fitted line (conversion bench, schematic, before the fix).
     - serious
     - Fixed. The split switch keeps the 128 lightest units of each array off
       the sampled node while tracking and shorts them P to N, then joins them
       after the sampler opens. The full scale is now about VREF x 1024 Cu /
       (896 Cu + Cp), 1.25 V at ff_hot and 1.30 V at the slow corners.
     - conversion bench at every corner (row full_scale_codes), split_switch
       bench (phase order and join time)
   * - R2-3
     - The preamplifier pair's gate-drain charge changes with the input, a
       distortion that one linear Cp in the model hides. At tt the pair moved
       9.7 fC differentially between a full-scale and a balanced input, about
       1.4 LSB (operating points of the preamplifier at tt, schematic).
     - serious
     - Cross-coupled dummy devices now cancel the pair's overlap charge
       (0.03 fC left in the same operating points). The model, when built,
       takes the top-plate charge against differential input at each corner
       with the biased preamplifier connected, and the budget gets a line for
       it. The model part is not built yet and is listed as open.
     - dc_codes at every corner, model_sndr once the model is built
   * - R2-4
     - The first conversion after reset could track through an uncharged
       bootstrap capacitor and report a wrong code.
     - serious
     - Reset holds the sampler open, so the bootstrap capacitor charges during
       reset, and the controller holds four more cycles after release before
       its first track phase.
     - sampler_start bench (an empty bootstrap capacitor charges within one
       hold cycle, and the first track phase settles to half an LSB), and the
       conversion bench, whose first conversion after reset is one of the
       eight fitted inputs. A long reset keeps the sampler in the same charging
       state, so it was not simulated apart.

Review of the first landing
---------------------------

The landed first cut was read as a designer reads it (netlists, benches and
waveforms), and extra transistor-level runs were made outside CI: a coherent
sine, a quasi-static sine, the comparator's input charge against differential
input, and a sampler hold-leakage sweep. The fixes below were then made.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L-1
     - Every corner, -1 dBFS at 242 kHz on transistors: SNDR of 51.0 to 55.1 dB
       against 56 dB. The static transfer had an S-shaped INL of about
       +-1.2 LSB, because the preamplifier pair's gate charge (137 fF a side
       balanced, 74 fF steered) was 3.2% of the sampled capacitance at cap low.
     - serious
     - Fixed. The unit capacitor is 2 x 2 um (7.5 fF at cap low), and the pair
       is 4 x 4.0/0.5 um a side at three tail units. The sizing program
       predicts the nonlinear charge from its device equations and holds it to
       a quarter of the first cut's at cap low (0.081 of it now). The drawn
       core's output wiring then made the preamplifier too slow to recover from
       a large decision at the slow corners, so the latch now equalises the
       preamplifier outputs once it has decided ("Extracted comparator misses
       the second decision at the slow corners").
     - row frontend_sndr at every corner (front-end static transfer, 41
       levels), `make sine` at every corner (doc/sine.md)
   * - L-2
     - tt, previous code near 1023: the register returned to mid-code while
       the join was closed, so the top plates dipped to -0.19 V and
       xjoin_n_n saw 1.19 of VDD (1.321 with every terminal pair checked).
     - minor
     - The controller's new output split opens the join and closes the LSB
       short on the falling edge of cycle 11, half a cycle before the register
       returns to mid-code. The split switch's delays are RC stages. A dip of
       the top plates on fast falling DAC edges remains.
     - rows split_stress and split_track_lead (conversion and split_switch
       benches, every corner)
   * - L-3
     - ss_cold: +-1.2 V spanned about 947 codes, so quantisation referred to
       the input was 0.73 mV rms, not 0.677, and the budget still counted
       1024 codes.
     - minor
     - The budget takes each corner's code span and refers every top-plate
       line to the input. The split group is sized to the top-plate parasitic
       and the comparator offset at cap low, and the sizing program fails if
       the netlist's group differs. model_dnl is to ramp past the corner's full
       scale when the model is built.
     - the sizing program's budget print, row full_scale_codes, dnl_yield once
       the model is built
   * - L-4
     - 1.5 V, input -1.3 V (inn at -0.05 V): 1.003 of VDD across four
       rail-fed sampler devices.
     - minor
     - The sampler bench now tracks and holds +1.3 V and -0.1 V. The rail
       can't be lowered to 0.92 of VDD and keep the bootstrap charge row, so
       each input pin must stay at or above 0 V, stated in the pin table.
     - row bootstrap_stress_high_input, the sampler bench's -0.1 V figures
   * - L-5
     - The tail node sat at 2.5 times the dominant pole and the bias gate node
       at 0.8 times, held to no ratio.
     - minor
     - The tail node is held to ten times the dominant pole on its device
       estimate, and the bias line carries a 28 x 28 um MIM, printed as a
       filter with its corner below a tenth of the dominant pole. With the
       drawn tail wiring the tail node is at about 8.5 times, still open.
     - the sizing program's pole print and its tests, signoff/pending
   * - L-6
     - The DC fit and the conversion post-processing sat in the sizing
       package.
     - minor
     - Fixed. Measurements are in measure/ (fit, code error, front-end
       transfer, spectrum).
     - reading
   * - L-7
     - `make results` needed matplotlib, which requirements.txt did not list.
     - minor
     - Fixed. requirements.txt lists it.
     - `make results` on a clean clone

Third round
-----------

The changes of the front-end work (2 x 2 um unit, smaller split group, re-sized
preamplifier with its bias filter, the output equaliser in the latch, the split
phase of the controller, and the input pin rule) were reviewed by a reviewer
with no part in them, from the requirements, the plan and the landed netlists,
with runs of the landed design at single corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R3-1
     - ff_hot, conversion bench: every code 100 to 300 LSB off the line
       (dc_codes 239.9 LSB). The P sampler never tracked, because ngspice's
       initial solution put its boost rail at -138.7 V through the
       voltage-dependent body model of res_xhigh_po, and the transient kept
       that state.
     - serious
     - Fixed. The boost rail divider and the split switch's RC delays use
       res_high_po with the same resistance. The same run then gives
       0.571 LSB.
     - dc_codes at every corner
   * - R3-2
     - ss_cold, full-scale inputs: at the tracking edge the return to
       mid-code and the falling edges of the DAC drivers take the top plate
       to about -0.15 V as the sampler closes, and the input pin follows to
       -0.136 V through the 2 kOhm source, below the 0 V pin rule.
     - minor
     - The DAC drivers' NMOS are 1 um long and each PMOS is 3.6 times its
       NMOS's width, so no falling edge is faster than the rising one. The
       lowest top-plate level is now -0.033 V (ff_hot, a 0.2 ns notch on a bit
       trial's clock edge), against -0.275 V before. The input pin was not
       measured again after the change.
     - split_stress (conversion bench, every corner), dac_msb_settling (rise
       and fall), the sampler bench's -0.1 V figures
   * - R3-3
     - sar_core's comment still gave 128 units in the split group.
     - minor
     - Fixed.
     - reading

Findings of the controller flow
-------------------------------

Constraining the controller for the OpenROAD flow showed one fault in the
documents of the split phase. It was worked through with runs of the landed
design at single corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F-1
     - split rises on the falling edge that starts the bit 0 decision, not
       once bit 0 is held, as the controller's comment, the split switch
       bench and a failure note said. The join then opens while the latch may
       still be resolving a small bit 0 residue. From split's edge the join
       opens after 12.8 ns (ss_cold), 11.1 ns (ss_hot) and 6.5 ns (ff_hot),
       against comparator delays of 10.2, 5.9 and 1.8 ns at 0.1 mV overdrive
       (split switch bench on the schematic, commit 4298b7a, and
       `make comparator-curve` on the extracted core, commit d4e5631, both
       with the circuits of e33dba0). The routed controller adds up to
       4.7 ns of clock to split at its slow corner.
     - minor
     - The comments now say when split rises and that the switch's own delay
       keeps the join closed until the latch has decided. The margin is
       2.6 ns at ss_cold before the controller's own delay. The join's gates
       swing in opposite directions on equal sides, so a late opening would
       put mostly common-mode charge on the top plates. A bit 0 residue below
       0.1 mV while the join opens was not run.
     - split_join_off_ns (split switch bench), the comparator delay curve,
       dc_codes at every corner
   * - F-2
     - rst_n reaches every register of the controller with no synchroniser,
       so a release close to a rising edge is untimed.
     - minor
     - None in the controller. A late release can move the first tracking
       phase by one cycle only, because the four warm-up cycles follow it.
       Release rst_n away from the rising edge of clk (datasheet).
     - logic bench (reset at every cycle of a conversion)

Review of the specification built and of the switching modes
------------------------------------------------------------

Once every part of the specification was built, the netlists, the layout and
the pending list were read again (T-), and the two additions to the
architecture, the merged-capacitor switching mode and the drawn signal path,
were reviewed (M-). Figures are from `signoff sim` runs on the schematic with
the extracted comparator core unless a row is named, whose figure is in the
datasheet with the CI run that made it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T-1
     - ss_cold, extracted core: 39.5 and 36.9 fF of wiring on the
       preamplifier outputs and 17.1 fF on the tail put the tail pole at 8.5
       times the dominant pole, and the input-charge line at ff_hot was
       0.179 mV against 0.150.
     - serious
     - Fixed. Neighbouring fingers share diffusion, the pair sources run
       straight down to a tail track shared with the tail row, and the loads
       and equaliser sit in a row of their own above the pair. The extraction
       gives 23.7, 22.8 and 6.1 fF (commit d44060d). sizing/wiring.py writes
       those capacitances from the extraction into sizing/wiring.toml, which
       the sizing program reads and refuses when it was made from another
       layout script. With two tail units and a 4 x 2.75/0.5 um pair a side
       the tail pole is 10.1 times the dominant pole at ss_cold (10.7 at tt)
       and the input-charge line at ff_hot is 0.122 mV, so `python3 -m
       sizing` ends with sizing_ok = 1.
     - `python3 -m sizing` and tests/test_sizing_wiring.py, every comparator
       row on the new extraction in both configurations
   * - T-2
     - sampler_stress 1.145 of VDD (ss_cold) and split_stress 1.071 (ss_hot),
       edge overshoot on local logic. 1.068 at ss, 1.9 V, 0 C (join_b to top_p).
     - minor
     - One more attempt each, recorded in doc/failures: damping MIMs on the
       sampler's delay, hold, start and kick nodes (1.115 to 1.129) and on the
       split switch's phase logic and split input (1.053 to 1.072, and 1.072
       at ss, 1.9 V, 0 C), in the clean-clone CI run of commit e670060.
       Every other row holds. Both rows stay unmet on the
       pending list, because the worst pairs left are rail-to-rail nodes
       whose overshoot adds directly to VDD, which a capacitor only divides.
     - sampler_stress and split_stress at every corner (pending)
   * - T-3
     - A comment beside the preamplifier's output capacitors claimed the pole
       rule was met.
     - minor
     - Fixed. The comments beside the devices give what the sizing does now.
     - reading of circuit/preamp.spice
   * - T-4
     - The samplers' rail dividers draw about 2.4 uA each, a quarter of the
       converter's 38 uW at tt.
     - minor
     - Not fixed in this work. The power rows in both modes print the total
       and the reference power apart; a per-block breakdown is not printed.
     - power and power_mode1 at tt
   * - M-1
     - Mode 1, ss_cold, power-up: a divider within the energy budget charges
       the bus with a time constant of tens of microseconds, so the first
       conversions would run with the top-plate common mode in the join's dead
       band.
     - serious
     - After the four hold cycles the controller runs five pumps while the
       samplers track, share low for one cycle and high for the next. The
       register stays at mid-code through them, where every pair is driven
       apart but bit 9 steps against bits 8 to 1, because an all-ones pump
       kicked the top plates past the rails (doc/failures, "Controller: the
       all-ones pump kicked the top plates past the rails"). From a
       discharged bus and top plates the bus is at 0.578 V at the first hold
       edge, and the top-plate common mode at the first LSB trials is 2.8 mV
       from the input's (clean-clone CI run of commit e670060).
     - vcm_start_common_mode and vcm_start_first_code (vcm_start bench,
       ss_cold), the pump checks of the controller testbench
   * - M-2
     - The energy comparison was set at the power bench's single input and
       left out the divider.
     - minor
     - The energy bench runs the conversion bench's eight DC inputs in both
       modes, and the divider's current, measured on the share switch alone,
       counts against mode 1. The divider draws 134 to 168 nA, and the ratio
       is 0.279 at tt (clean-clone CI run of commit e670060).
     - energy_ratio (tt), vcm_divider_current (every corner), `make energy`
       at every corner
   * - M-3
     - A 1.22 um met3 channel holds one track, while a common-centroid array
       needs about 64 a side.
     - minor
     - Fixed. The drawn array carries its bottom plates on met1 tracks under
       the plate extensions, shielded by a met2 vss sheet, to met2 bit buses
       below the array, and make_cdac.py no longer writes wire estimates.
     - DRC and LVS of the cdac configuration, cdac_weight_error at every
       corner

Review of mode 1 built
----------------------

With both switching modes built, the netlists, the pending list and the power
by block were read again, and the plan for the drawn signal path, the share
switch and the sampler rail was reviewed (V-). The figures of the fixes come
from the `signoff sim` runs named, on the drawn arrays, split switch and share
switch, with the samplers still schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V-1
     - sampler_stress, split_stress and split_stress_mode1 ask for no
       overshoot on any rail-to-rail node, and their misses come from local
       logic nodes whose edges carry a few tens of millivolts past the rail.
     - minor
     - None that a capacitor can make. Each row has out_of_reach with the
       records of its attempts (doc/failures), stays on the pending list with
       its best figure, and is still run and printed. The limit stays at 1.0
       of VDD.
     - the three rows at every corner
   * - V-2
     - The share switch would be drawn larger than both arrays (20 pF of MIM
       and two 4,000 um resistors).
     - minor
     - Fixed. The divider is two diode-connected pfet_01v8_lvt of 0.42/20 um
       in series, each with its body on its own source (1.6 to 42 nA from
       VREF), and the 20 pF of MIM are twelve 28.7 um plates. The drawn switch
       is 125.84 x 110.46 um (13,902 um2) against 33,367 um2 for one array.
     - share_switch configuration (DRC, LVS, vcm_divider_current at every
       corner), every mode 1 row on its extraction
   * - V-3
     - CI takes 39 minutes, and drawing four more leaves adds extractions and
       configurations.
     - minor
     - Not met. The drawn path takes 387 core-minutes (`make signoff` on
       commit 0e66ae9, against 235 before), because the extracted arrays slow
       every conversion by about a third and the weight deck of each model
       sample now gives each bit 80 ns. The clean-clone CI run of commit
       a55a133 took 65 minutes 39 seconds, half of it beside other runs.
     - the time of the clean-clone CI run
   * - V-4
     - A 64-point sine record cannot tell the two modes apart.
     - minor
     - doc/sine.md gives the spread of a 64-point record through an ideal
       quantiser (`python3 -m measure.quantiser_spread`: 59.64 to 62.74 dB
       from the 1st to the 99th percentile over 974 codes, against 60.02 to
       61.28 dB for 256 points).
     - reading doc/sine.md
   * - V-5
     - Mode 1 from a discharged bus with inputs of +-1.19 V: the first pumps
       took the top plates to -0.42 to -0.48 V and up to 1.60 to 1.71 V.
     - serious
     - Fixed in two steps. A reset tap in the share switch (two 5 kOhm
       res_high_po behind a pfet and an nfet on rst_n) sets the bus to VREF/2
       while rst_n is low and draws nothing afterwards. The remaining kick
       came from the cdac, whose release pfet engaged at the fall of share
       before the release nfet (doc/failures, "Array: a pair left the bus with
       its pull-up alone"); both now engage on the rise of share_b. The
       start-up bench at the ends of full scale gives -0.095 V and 38.6 mV
       below VDD at ss_cold, with 4.9 mV of margin on the low row.
     - vcm_start_top_plate_low and vcm_start_top_plate_high (ss_cold,
       ff_hot), vcm_start_common_mode and vcm_start_first_code
   * - V-6
     - A sampler rail set by a device drop has no defined level.
     - serious
     - Open. The rail is not changed in this work.
     - the sampler rows at every corner
   * - V-7
     - The tracking-distortion line still assumes the first array.
     - moderate
     - Open. The line and sampler_flatness are not changed in this work
       (5.5 to 12 ohm of spread today, against 75 ohm at 11.5 pF).
     - sampler_flatness at ss_cold and ss_hot, frontend_sndr
   * - V-8
     - Where the power goes (for the record).
     - note
     - No change in this work. The drawn arrays' bottom-plate wiring raises
       the VREF charge of a mode 0 conversion by about half (27.9 pC against
       18.4 pC for the eight DC inputs at tt, conversion bench).
     - power and power_mode1 at tt
   * - V-9
     - Two MIM mismatch figures in the kit.
     - note
     - `make dnl-cell-mim` runs the model's DNL yield at ss_cold with the
       cell model file's 2.8 %um. On the drawn array (commit 4788648) all 200
       samples pass, with a median worst DNL of 0.25 LSB and a largest of
       0.735 LSB. The datasheet states that dnl_yield rests on the combined
       models' 0.47 %um.
     - dnl_yield (ss_cold), the recorded run in the datasheet
   * - V-10
     - First code after power-up at ss_cold, 8 to 10 LSB off, because the
       nfet short barely conducts at the LSB group's 1.17 V common mode.
     - serious
     - Fixed. A pfet_01v8_lvt beside the short.
     - power_up_first_code and power_up_first_code_mode1

Checked and found sound
-----------------------

The split flop's sequence holds by reading: split rises on the falling edge of
cycle 11, stays high through the rising edge that starts tracking, and falls
with sample, and reset clears it. The LSB short keeps the charge of the shorted
LSB plates through the return to mid-code, because the P and N groups step in
opposite directions (0.639 V on both LSB plates through tracking at ff_hot). The
join's step at the hold edge is about 3% of the sampled differential, so it
can't change the sign of bit 9. The equaliser releases balanced preamplifier
outputs, and the comparator decides right at every corner and crossing on the
extracted core (comparator bench, doc/crossings.md).

The extracted array keeps one device a unit: the netlist of the cdac
configuration holds 1,156 separate cap_mim_m3_1 instances (the 1,024 units and
the 132 ring dummies) with no m=, so each unit gets its own mismatch draw, and
LVS drops the shorted ring dummies on both sides.

Design failures
---------------

Each design failure met while building has a short note with its cause and fix
in doc/failures/.
