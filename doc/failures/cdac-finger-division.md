# Array layout: whole-number widths split into integer fingers

LVS refused the first drawing of the share[k]_d inverters with "xshare9_d_p
W=6 in the schematic, W=5 in the layout". The driver slices split a device
into fingers by dividing its width by the finger count, and Tcl divided the
whole number 6 by 5 as integers, giving 1 um fingers. Every earlier width had
a fractional part, so the bug had not shown. The division is now done in
floating point.
