# Split switch layout: metal1 spacing at the nmos gates

The first full run of the split switch configuration gave 26 errors in
KLayout's DRC and 156 in Magic's, every one a metal1 spacing at an nmos gate.
The gate via had been placed 0.185 um below the top of the device's GDS box,
while the gate pad of the generator sits 0.165 um below the top of Magic's
box, which left 0.125 um between the gate metal and the source and drain
strips.

The gate contact is now placed 0.165 um below the top of the box for the
nmos and 0.18 um for the pmos, and both decks are clean.
