# Mode 1: a slow release drags the vcm bus below VREF/2

In the first cut of the released drivers, the complement of each share line came
from a minimum inverter. At every return of a pair to the vcm bus, d takes the
mid-code on the same clock edge on which share rises, and the NMOS stack of a
plate that was at VREF pulled it toward vss until that inverter had turned the
release NMOS off, about a nanosecond later for bit 9. The charge lost that way
held the bus below VREF/2 after the pumps and through every conversion. In the
vcm_start bench at ss_cold (schematic) the bus stood at 0.555 V at the first hold
edge, the top-plate common mode at the first conversion's LSB trials was 24 mV
above the input's, and at the fourth conversion 50.3 mV above it, at the limit of
the start-up row. The codes were still those of mode 0.

The inverter's NMOS is now a quarter of the release NMOS's width (3.33 um for
bit 9), which turns the release off 0.26 ns after share rises at ss_cold, and its
PMOS stays at the bin minimum, so that the pull-down still engages late. The same
bench then gives 0.570 V on the bus at the first hold edge, 9.8 mV at the first
conversion's LSB trials and 22.1 mV at the fourth.
