# Transistor-level sine record

`make sine` converts a coherent sine on transistors at every sign-off corner:
the conversion deck with its DC inputs replaced by a -1 dBFS sine (1.069 V
peak differential at 0.6 V common mode, each pin through 2 kOhm), 31 cycles in
64 conversions at 500 kS/s (242.19 kHz), with the controller in d_cosim and the
comparator core from its Magic extraction. measure/sine_post.py takes the
spectrum of the 64 codes with no window. Each corner runs for 131 us of
simulated time and takes 15 to 20 minutes on one core.

## Last run

Run on commit e33dba0, the commit of the last CI run, with `make sine`, all
four corners in parallel. The run before the LSB short was widened (commit
5a5faaa) gave the same 64 codes at every corner.

| Corner | SNDR (dB) | SFDR (dB) | HD2 (dBc) | HD3 (dBc) | ENOB |
|---|---|---|---|---|---|
| tt | 60.47 | 70.2 | -76.3 | -76.1 | 9.75 |
| ss_cold | 60.51 | 67.9 | -76.8 | -87.7 | 9.76 |
| ss_hot | 60.57 | 67.9 | -72.3 | -82.5 | 9.77 |
| ff_hot | 60.35 | 70.8 | -71.1 | -71.8 | 9.73 |

Every corner is above the 56 dB of the specification's SNDR rows, which are
judged on the model. The model gives 60.22, 60.51, 60.09 and 60.69 dB for the
same record without noise, within 0.5 dB of these figures at every corner
(doc/model.md). Before the front end was made linear
(1 x 1 um units, a pair of 4 x 13/0.5 um a side at a 10 uA tail), the same
kind of record gave 55.1 dB (tt), 55.1 dB (ss_cold), 54.7 dB (ss_hot) and
51.0 dB (ff_hot), with HD3 of -52 to -59 dBc.

A 64-point record resolves the third harmonic to a few dB only, and ngspice's
devices are silent in a transient run, so these figures hold quantisation,
static and dynamic distortion, but no thermal noise. The front end's static
transfer (row frontend_sndr, 41 levels, CI) gives 60.35 to 60.50 dB with
ideal quantisation, close to these records, so the converter's SNDR on
transistors is set by quantisation over its code span (about 974 codes for
+-1.2 V), not by distortion.
