# Conversion: false operating point at ff_hot

With the balanced DAC drivers at a PMOS to NMOS width ratio of 3.5, the conversion bench at ff_hot gave codes 55 to 941 for inputs from -1.05 to +1.05 V, a code error of 262 LSB, while tt and ss_cold converted correctly. The run started from a false operating point. Its initial transient solution had xcore.xsample_p.rail at -138.7 V and the bootstrap nodes of the P sampler at -1 to -3 V, so the P sampler never tracked properly. A second `signoff sim` of the same deck gave the same wrong point.

The point depends on the start-up settings. The same deck run by plain ngspice, without the `set ngbehavior=hsa` that signoff writes into its start-up file, found the correct point (rail at 1.845 V) and gave codes 85 to 940. With that start-up file, the ff_hot deck also finds the false point when the cdac and sar_core of commit f09d919 (9 um NMOS drivers, 32 units in the split group) are put back in place of the new ones. So the fault is not in the new drivers, and main may convert wrongly at ff_hot as well. The false point lies in the sampler's rail network, which is fed through res_xhigh_po resistors, and the kit notes that this resistor can give an operating point of hundreds of volts.

At a width ratio of 3.6 the operating point is correct at tt, ss_cold, ss_hot and ff_hot with the signoff start-up file. The ratio was set to 3.6, which also leaves more margin on the falling edge. The fragile operating point remains. The sampler's rail network, or a nodeset on the rail in the benches that include the sampler, is where it can be fixed.

The power bench at tt (commit c7d5f92) starts from the same kind of false point, with xcore.xsample_p.rail at -140.3 V. It then draws 3.2 mA from the supply and its second conversion of +0.3 V gives code 586, so neither the power nor the power code of that run is valid. With the cdac of commit f09d919 in its place the same power deck finds the correct point (rail at 1.748 V), and width ratios of 3.7, 3.8 and 4.0 all keep the false point, so changing the ratio does not help here. The power rows stay open until the sampler's operating point is made robust.
