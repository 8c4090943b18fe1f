# Array: bit tracks coupled to the top straps by a fixed amount a column

With the bit tracks on met2 in the gaps between plates, every track coupled
about 75 aF into the top strap of its column whatever its bit, so the bits
with few units in a column gained weight against binary. The static
extraction gave bit 6 +0.31 LSB and bit 9 -0.20 LSB, beyond the 0.25 LSB of
the cdac_weight_error row.

The tracks are now on met1 under a met2 vss sheet, with a vss guard track
beside the last bit track, and bits 9 to 6 are within 0.01 LSB.
