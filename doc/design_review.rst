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

Checked and found sound
-----------------------

At the tracking edge the register returns to mid-code while the LSB group is
still joined, so the top plates dip to -0.19 V and the LSB plates to -0.35 V
at tt for a few nanoseconds (conversion bench, tt, schematic, with the top and
LSB plates saved). The junctions on those nodes stay below forward conduction.

Design failures
---------------

Each design failure met while building has a short note with its cause and fix
in doc/failures/.
