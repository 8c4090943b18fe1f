# Preamplifier: the tail pole could not reach ten times the dominant pole

The first cut printed the tail node at 2.5 times the dominant pole, from the pair's full gate capacitance, and held it to no ratio. Held to ten times, no tail unit count from 2 to 10 gave a working stage: at the density that the 0.1 V tail floor sets, the tail pole stays near 150 MHz whatever the width, and the 15.1 MHz settling floor of the dominant pole leaves no room for the ten percent margins that the first search asked for. Two corrections made the equations honest and one change of geometry made the loads fit. The tail node now carries the pair's gate-source capacitance and the source junctions of the drawn S D S D S fingers, not the whole gate, and it is driven by gm + gmb of both sides, because the body stays on vss. The tail pole is then 167 MHz at ss_cold. At two tail units the diode load for a gain of 3.3 is 0.5 um wide at L = 1 um, in a narrower bin than the 1 um at which it is characterised, so the load is now L = 1.5 um and 0.78 um wide. The search now takes the smallest load capacitor that holds the ratio and then asks for the bandwidth floor, which gives 10.0 times at 16.6 MHz (ss_cold) and 10.8 times at 15.7 MHz (tt).
