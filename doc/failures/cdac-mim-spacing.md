# Array: the planned floorplan broke the MIM spacing rules

The array was first drawn at the row pitch of the plan, 2.84 um (2 x 2 um capm
at the 0.84 um capm spacing) with 0.3 um between bottom plates. Magic and
KLayout refused it on three rules: capm.2b (1.2 um between bottom plates),
capm.11 (1.34 um from a capm to a foreign met3) and capm.2b_a (1.2 um from a
bottom plate to any met3, which the vss riser broke).

The plates are now 1.22 um apart (row pitch 3.5 um, column pitch 6.06 um), and
the bit buses start 1.8 um below the array. The array is 205.74 x 159.98 um
(32,914 um2), against about 18,000 um2 in the plan.
