# Array: via4 over a capm contact erased the contact

The first top-plate spines were joined to the column straps by via4 placed
over the units. Painting via4 there replaced the MIM contact under it, so the
32 units under the spines lost their top plates, and LVS found 43 classes of
capacitor against 11.

Each via4 now sits on a met4 tab over the plate extension, away from the capm.
