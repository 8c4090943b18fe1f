# Extracted comparator missed the second decision at the slow corners

With the preamplifier re-sized for its input charge (2 uA tail, 2.75 um fingers, 0.78/1.5 um loads, 4 x 4 um output MIMs, a 30 x 30 um bias filter), the drawn core passed DRC and LVS and decided at tt (2.4 ns) and ff_hot (1.7 ns) on the extracted netlist, but the comparator bench gave the wrong sign for +1.2 mV after the 100 mV opposite decision at ss_cold and ss_hot (decision_ok 0, delay_ns 1000). The schematic decided at ss_cold in 1.16 ns.

## Cause

The preamplifier had not recovered from the steered state when the latch fired. At ss_cold the output difference was -262 mV before the input step at 180 ns. On the schematic it was -71 mV at 200 ns and +2.95 mV at 240 ns. The extracted outputs carried about 40 fF of wiring each (outp 39.6 fF, outn 37.4 fF) on top of the 35 to 40 fF of each output MIM, because they ran from the input pair to spines outside the widest latch row and back across every latch channel. The extracted difference was still -12 mV at 240 ns. Read from these samples, the recovery time constant was about 10 ns on the schematic and about 18 ns extracted. Two earlier drawing changes that moved the output spines did not fix it.

## Fix

Three changes were made together.

The latch closes a transmission gate across its inputs, which are the preamplifier outputs, once the StrongARM has decided. The gate is driven by the NAND of set_b and reset_b and by its complement, so it closes a few gate delays after either regeneration node falls and opens when the StrongARM resets at the rising clock edge, when the DAC steps. The preamplifier therefore starts each settling phase from nearly balanced outputs. The gate is low-threshold (2 x 0.42/0.15 um nmos, 2 x 0.42/0.35 um pmos) because the outputs sit near 0.7 V at ss_cold. The NAND's series stack is drawn as two stacks in opposite order, so that the drawing still mirrors about the core axis.

The preamplifier outputs and the tail no longer go out to spines. Each output joins its rows on two metal3 straps near the axis (outp at -2 and +6 um, outn mirrored), and the tail on one strap at the axis. The latch-side devices on the outputs (loads, equaliser gate) sit next to the axis. This cut the output wiring from 58 fF (with the equaliser drawn on the old floor plan) to 39.5 fF, and the tail wiring from 33 fF to 17.1 fF.

The sizing program takes the extracted output wiring instead of a 3 fF estimate. Two tail units then miss the 15.1 MHz bandwidth floor, so the search moves to three units (2.5 uA at ss_cold) with 4 x 4.0/0.5 um fingers a side, 1.16/1.5 um loads, 3 x 3 um output MIMs and a 28 x 28 um bias filter. It prints 17.0 MHz at ss_cold and 16.2 MHz at tt.

## Results

Comparator bench on the extracted core, `signoff sim signoff/comparator_core.toml comparator`, commit f463239:

| Corner | Delay (ns) | Preamplifier output at the edge (mV) | Output difference with the gate closed (mV) | Top-plate step, decision and closed gate (uV) | Top-plate step, gate opening (uV) |
|---|---|---|---|---|---|
| tt | 2.33 | 3.97 | -11.0 | 7.2 | 2.2 |
| ss_cold | 9.34 | 3.88 | -31.8 | 8.9 | -0.3 |
| ss_hot | 5.48 | 3.51 | -27.6 | 11.2 | -3.4 |
| ff_hot | 1.76 | 3.88 | -7.1 | 7.1 | 2.5 |

Both decisions take the right sign at every corner. The first step is read 1 ns before the first latch edge and 1 ns before the reset, so it holds the latch's own kickback and the closing gate together. The second is read from 1 ns before the reset to 10 ns after it, and holds the gate's charge injection and the outputs' swing back towards the steered state through the pair's overlap. At 11.2 uV the larger one is under 0.005 LSB. The preamplifier now passes nearly all of the 4.1 mV that its gain of 3.3 gives for the 1.25 mV step.

The equaliser stays off while the latch is held in reset, so the noise bench's .noise of the preamplifier is unchanged by it, and at the latch's trip point (ln near 1.59 V at tt) the equaliser node reads 0 V.

The open points of the drawn wiring (the tail pole and the input charge) are in "Preamplifier sized for the drawn wiring".
