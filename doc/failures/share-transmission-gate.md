# Share switch: a transmission-gate share device did not help the start-up

A pfet beside each share device, on a local share_b, was tried for the plates
that return from VREF. The highest top plate in the start-up bench stayed at
1.64 V at ss_cold, because it is set at the fall of share, where the cdac's
release devices engage, and not where the share devices turn on. It was not
kept.
