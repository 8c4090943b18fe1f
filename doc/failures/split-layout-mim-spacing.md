# Split switch layout: MIM spacing

The delay and damping MIMs sat in one row 0.6 um apart, with the first met3
track 0.9 um above them, which broke rules capm.11 and capm.2b_a.

The MIMs whose bottom plate is on vss now abut, so that their bottom plates
merge, the one whose bottom plate is on vdd sits 1.3 um away, and the first
track runs 1.6 um above the row.
