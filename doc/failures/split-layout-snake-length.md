# Split switch layout: the snake resistor extracted too long

Each delay is a res_high_po_0p35 of l = 132 um, drawn as a snake of 20
segments. Segments of 6.79 um extracted as 134.11 um, not as 20 times the
segment, because Magic counts the bends, and a segment of 6.685 um, off the
10 nm step, snapped to 133.76 um. Both are outside the 1% that LVS allows.

A segment of 6.69 um extracts as l = 132.11 um, which matches.
