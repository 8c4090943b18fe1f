# Latch noise at a clock-high trip point was meaningless

The first latch estimate in bench/noise.spice linearised the StrongARM with the clock fully high and equal inputs. There the pair sits in triode below its regenerating cross-coupled pair, the small-signal gain from the inputs is about 0.02, and the tt run gave 24.6 mV rms. The deck now holds the clock part way up, at the level of highest gain found in a 91-step search, where the half-on reset devices keep the pair saturated and the loop stable, and the tt estimate is 0.25 mV at the latch input (75 uV at the top plates).
