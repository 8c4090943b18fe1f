# Split switch layout: gate lines coupled into one array only

In the first drawing the join, join_b and short tracks came in from the logic
side and stopped at the axis, so only the top_p and lsb_p spines crossed them.
Each gate edge then coupled into the P side alone, which turns its charge into
a differential step.

The three tracks now run past both outer spines. join and join_b couple
equally into both LSB plates and within 0.007 fF into the two top plates. The
short line still couples 0.17 fF into top_p against 0.04 fF into top_n, about
0.01 LSB.
