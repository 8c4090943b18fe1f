# Share switch: the first reset tap set the bus low

The first reset tap switched its two 5 kOhm resistors with a 6/0.35 pfet to
VREF and a 2/0.15 nfet to vss. The pfet was about 1.3 kOhm on against 0.4
kOhm for the nfet, so the bus settled at 0.557 V at ss_cold instead of 0.6 V.
The switches are now matched (10/0.35 pfet, 1/0.15 nfet), and the bus reaches
0.607 V by the end of the reset at ss_cold.
