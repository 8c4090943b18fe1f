# Preamplifier sized for the drawn wiring

The sizing program estimated 3 fF of wiring on each preamplifier output and 1 fF on the tail node. The extraction of the drawn core gave about 40 fF on each output and 33 fF on the tail, and 58 fF and 38 fF once the output equaliser was drawn, because both nets ran out to spines beyond the widest latch row. The outputs and the tail now join their rows on metal3 straps near the axis, and the extraction at commit e81c3fe gives 39.5 fF on outp, 36.9 fF on outn and 17.1 fF on the tail.

## Output wiring

With 39.5 fF on each output, two tail units cannot reach the 15.1 MHz bandwidth floor at tt whatever the load capacitor. The search takes the extracted figure and moves to three tail units with 4 x 4.0/0.5 um fingers and 3 x 3 um output MIMs. The pair's gate charge grows with the current. The charge ratio at cap low is 0.081 of the first cut's, inside the quarter that is allowed, but the sizing program predicts a static input-charge error of 0.173 mV rms at ff_hot, above its 0.150 mV line of the error budget, so it prints sizing_ok = 0. This is not met. The front-end bench measures the effect on SNDR directly (see the results).

Note that outp couples 7.0 fF to outn, which counts twice for a differential signal, and that outp carries 2.6 fF more than outn. Moving the second strap of each side from 2 to 4 um away from the first cut this coupling from 9.2 to 7.0 fF.

## Tail wiring

The sizing program still uses the 1 fF estimate for the tail. Counted in, the drawn 17.1 fF puts the tail pole at about 8.5 times the dominant pole at ss_cold and 9.0 times at tt, short of the ten times that the sizing rule asks for. Held to the extracted figure, the search needs seven tail units and 9 um fingers, and the input-charge error at ff_hot is then 0.39 mV rms, so that sizing was not taken. This is not met either. Most of the remaining tail wiring is the pair's own source strips and the tracks across the fingers (6.7 fF to vss, 4.3 fF to outp, 4.0 fF to outn).

## Drawing error on the way

With the second output straps at 6 um, the output MIMs first stood 0.8 um from them, and DRC refused the layout (capm.11 in Magic, capm.2b_a in KLayout, 1.34 and 1.2 um from a MIM to unrelated metal3). The MIMs now start 7.6 um from the axis.

The core has since been compacted and the preamplifier sized from its extraction, which meets both the pole rule and the input-charge line ("Preamplifier: compacting the core for the pole rule").
