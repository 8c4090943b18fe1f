# Split switch layout: resistor ends left open

The first drawing of the split switch failed LVS with both delay resistors
open at one end. The pads had been placed from the resistor's bounding box in
the GDS, which includes the implant around the body, while Magic's own box of
the device leaves it out, so every terminal was 0.46 um away from its contact.

The script now places the pads at Magic's box edge plus 0.175 um, and both
resistors match (split_switch configuration, LVS).
