# Share switch layout: model bin and well taps

The first tap pfet was a pfet_01v8_lvt of l = 0.15 um, which gave "could not
find a valid modelname", because that device's bins start at 0.35 um. It is
0.35 um long now.

The two 20 um divider pfets had diffusion more than 15 um from their well's
only tap (latch-up rule LU.3), so each well now has a tap at either end, and
the second tap first had 0.05 um of well around it against the 0.18 um of
rule diff/tap.10, so the well was extended.
