# Array: charge windows too short for the extracted drivers

The cdac bench first gave each bit 40 ns, as the model's weight deck does,
and read bit 6 at +0.27 LSB on the extracted array. Coupling between
neighbouring bit tracks (363 fF between bits 6 and 7) slowed the small
drivers, so the plates had not settled when the window closed.

Each bit now has 80 ns in the bench, and the wiring load is lower: the
main-column tracks are spread to a 0.54 um pitch, each bit track ends at its
last unit, and the vss sheet is cut away under the plates. The bit 6 to 7
coupling is now 185 fF. On the extraction at ss_cold the plates reach 0.4% of
VREF in 31 to 45 ns, against 23 to 24 ns on the schematic, still inside the
83 ns before the latch decides.
