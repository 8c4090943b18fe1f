# Bootstrap fought its own discharge

In the first cut the bootstrap bottom plate and the gate discharge were both switched by sample_b. On the hold edge sample_b rises about 150 ps before sample falls, so xpull_start_n still held pull low and xgate_p kept feeding the gate while it was being discharged. The boost capacitor drained, its bottom plate was dragged to -0.43 V and the input to -0.18 V, and xpull_start_n saw 2.05 V from gate to drain (sampler bench, tt, schematic). The fix derives the discharge and the bottom-plate switch from sample through a local inverter chain, so that the discharge starts after xpull_start_n is off and the bottom plate is released only after pull has drained on the tracking edge.
