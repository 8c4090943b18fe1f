# Array: a pair left the bus with its pull-up alone

At the fall of share[k] the release pfet of each shared driver had its gate on
share[k] itself, so it engaged at once, while the release nfet waited for the
deliberately slow rise of share[k]_b. During a conversion only one pair leaves
the bus at a time and the top plates sit near 0.6 V, so this did no harm. In
the pumps of mode 1 every pair leaves the bus on one edge: on the P side of
mid-code the plates of bits 8 to 1 rose toward VREF while the bit 9 plate,
which should fall, floated, and a top plate tracking +1.19 V was kicked to
about 1.64 V at ss_cold against a 1.5 V supply (171.7 mV above VDD in the
start-up bench at the ends of full scale, drawn share switch, schematic
array), with the other top plate at -0.101 V.

The release pfet now takes its gate from a second local inverter of
share[k]_b (share[k]_d), so both release devices engage as share[k]_b rises,
and both let go within a nanosecond when share rises. The same bench on the
drawn array gives 38.6 mV below VDD and -0.095 V at ss_cold, and 0.053 V below
ground at worst at ff_hot, inside both start-up rows.

The low row keeps only 4.9 mV of margin at ss_cold. Bits 8 to 1 still engage
before bit 9, because every shared bit charges its share[k]_b through the same
bin-minimum pfet while bit 9's release nfet is by far the largest gate, and on
each pump edge both bit 9 plates are dragged about 0.1 V the wrong way before
their driver takes over.
