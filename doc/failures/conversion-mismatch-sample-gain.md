# Conversion: one mismatch sample loses its gain above -0.45 V

The conversion bench with five fixed-seed mismatch samples at tt, on the re-sized arrays and the extracted comparator core (commit 5b1c458), gave code errors of 1.143, 55.143, 0.571, 0.571 and 0.714 LSB. Sample 2 converted -1.05 and -0.75 V within 4 codes of the nominal run, but from -0.45 V upwards its codes fell short by 27 to 318 codes (664 for +1.05 V, where the nominal run gives 952), so its fitted gain was 281 codes/V against 419.

## Cause

The run did not start from the circuit's operating point. For sample 2 dynamic gmin stepping failed, and true gmin stepping settled the boost rail of the negative-side sampler (xcore.xsample_n.rail) at -142 V. That is a false solution of the rail divider, a res_xhigh_po of about 22 kOhm from vdd and one of about 740 kOhm to vss, whose kit model has voltage-coefficient terms that allow such solutions far outside the supply. The rail stays there for the whole run (-130 V while tracking), so the boosted gate of the main NMOS sits at -1.9 V and that side tracks through its PMOS alone. The PMOS settles the top plate while inn is high, but below about 0.9 V it can't within the tracking phase. At the end of tracking top_n read 0.889 V for inn at 0.825 V (-0.45 V input) and 0.795 V for inn at 0.525 V (+0.15 V). The positive side tracked normally, with its rail at 1.746 V.

The comparator was not at fault. It took every decision with the sign of the top-plate difference, apart from its own offset of about 3 mV near zero, so the codes follow the wrongly sampled charge.

These waveforms came from a copy of the sample's deck, run outside the repository with the same cells, seed and start-up file as `signoff sim`, which saved the top plates, the preamplifier outputs (xcore.xcompare.outp and outn), decp, decn, clk_b and the boost nodes of both samplers. It gave the recorded codes exactly (73 194 297 378 448 525 595 664 502 692 16).

On commit f09d919 the comparator's extraction also contains the equaliser, and the operating point of sample 2 now converges by dynamic gmin stepping with both rails at 1.746 V, so the sample converts within 0.429 LSB. That change only moved the solver away from the false point. It did not remove the false point.

## Fix

The rail divider and the split switch's RC delays now use res_high_po, whose body is a plain resistor, with the same resistance ("Sampler: false operating point of the boost rail at ff_hot"). That removes the false solution from every bench that places the sampler, so no bench sets an initial condition on the rail. A first fix set both rails to 0.97 of VDD with `.ic` in the conversion bench alone. It made the deck of commit 5b1c458 convert sample 2 within 0.571 LSB, but it left the divider able to fall into that state in the other benches, so it was taken out again.
