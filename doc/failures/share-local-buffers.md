# Share switch: local share-line buffers made the start-up worse

Two inverters on each share line inside the share switch were meant to turn
the share devices on faster. They turned them on later instead, so at every
return to the bus the whole array floated between the release of the cdac's
drivers and the turn-on of the share devices, and the gate charge of the
release devices moved it. In the start-up bench at the ends of full scale the
top plates reached -0.37 V and 1.69 V at ss_cold and -0.47 V at ff_hot
(schematic).

The share devices are gated straight from the share lines again.
