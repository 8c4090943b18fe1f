# Conversion: full scale is reduced by the top-plate parasitic

The end cases of the conversion bench (+1.19 V and -1.19 V, schematic) convert to 1023 and 0 at every corner, while the line fitted through the eight DC inputs reaches those codes near +-1.13 V at tt. The fitted gain is 448.1 codes/V at ss_cold and ss_hot, 453.8 codes/V at tt and 464.3 codes/V at ff_hot, which is 5.0% to 8.8% above the nominal 426.7, because the top-plate parasitic (about 0.17 to 0.18 pF a side) attenuates every DAC step but not the sampled input. full_scale_error_lsb is therefore 21.7 LSB at ss_cold and ss_hot, 28.5 LSB at tt and 41.0 LSB at ff_hot, against the 3 LSB that a +-1.2 V full scale would need. A digital gain correction cannot recover inputs that the DAC does not reach, so a fix needs a smaller top-plate parasitic or a DAC that reaches further than VREF over the arrays. Neither is in the present cut.
