# Split switch: join overstressed at the tracking edge

The register returned to mid-code on the clock edge that starts tracking, while the join was still closed. After a conversion near code 1023 the LSB plates dipped to -0.35 V and the top plates to -0.19 V for a few nanoseconds, so xjoin_n_n saw a gate to source voltage of about 2.15 V at tt (1.19 of VDD). With every terminal pair of the split switch checked through the conversion bench, the first run at tt (schematic, before any change) gave split_stress_ratio = 1.321 (2.38 V).

The controller now has an output of its own, `split`, which rises on the falling clock edge of cycle 11, where the bit 0 decision starts, and falls with `sample` at the hold edge. The split switch takes its phases from `split`, so the join opens and the LSB short closes half a cycle before the register returns to mid-code. The LSB plates then stay at the common mode through that step, because the P and N LSB bottom plates move in opposite directions. In the split switch bench the short is fully on 67 ns (tt), 58 ns (ss_cold) and 72 ns (ff_hot) ahead of the tracking edge, which the row split_track_lead holds to at least 20 ns.

The cosimulation shim of ngspice reads at most 32 output bits ("Conversion: controller outputs scrambled by the new split bit"), so the wrapper no longer carries dn and the conversion bench makes each dn bit from its dp bit with a kit inverter, as the synthesised controller does.

What remains is in "Split switch: top plates dip below vss on DAC edges".
