# Front end: the comparator's input charge bent the transfer

The first cut sampled onto 896 units of 1 x 1 um with a preamplifier pair of 4 x 13/0.5 um a side at a 10 uA tail. The pair's gate charge is not linear in the differential input, because the source of the conducting side follows its gate once the pair is steered, so its gate-source capacitance drops out. The sizing program's charge equations give 137 fF a side balanced and 74 fF steered at ff_hot, 3.2% of the sampled capacitance, and a static error of 1.3 to 2.1 mV rms over a -1 dBFS sine (ss_hot to ff_hot). The same equations give 0.44 mV for the old pair on the new array at tt, and the frontend bench at tt on that combination read 0.42 mV beyond quantisation (59.49 dB, INL peak 0.31 LSB, schematic).

The unit is now 2 x 2 um (9.2 fF at tt, 7.5 fF at cap low), and the pair runs at the same density with two tail units instead of ten (4 x 2.75/0.5 um a side, 1.7 uA). The charge ratio at cap low is 0.18%, 0.055 of the first cut's, and the frontend bench gives 60.7 dB with an INL peak of 0.07 LSB at ff_hot.
