# Array: the kit's via1 drawing broke met1 spacing in the driver rows

The kit's via1 procedure stretches its met1 east and west, which left 0.12 um
to the next strip at the 0.48 um finger pitch of the drivers (met1.2), and a
via above a gate line left a 0.055 um notch.

The driver rows now use a via1 whose met1 is stretched along the strip, and
each gate via sits 0.3 um above its pad on a 0.36 um met1 riser.
