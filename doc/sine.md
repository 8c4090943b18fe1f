# Transistor-level sine record

`make sine` converts a coherent sine on transistors at every sign-off corner
in both switching modes. It runs the conversion deck with its DC inputs
replaced by a -1 dBFS sine (1.069 V peak differential at 0.6 V common mode,
each pin through 2 kOhm), 31 cycles in 64 conversions at 500 kS/s
(242.19 kHz), with the controller in d_cosim and the comparator core from its
Magic extraction. measure/sine_post.py takes the spectrum of the 64 codes with
no window. Each run covers 131 us of simulated time (133 us in mode 1), and
the eight runs took 36 minutes together on eight cores.

## Drawn path

No record has been made yet on the drawn arrays and switches. A run of all
eight records was stopped after about 18 minutes to free the cores for a
sign-off run, and two later runs at tt (both modes, commit a55a133) did not
finish within the bench's 40 minutes while a sign-off run shared the cores,
so signoff stopped them; the record now has 90 minutes. A third run at tt in both
modes, alone on the machine, had not finished after 29 minutes when it was
stopped at the end of the working session. The records below are all on the
schematic arrays and switches.

## Last run

Run on commit bd103eb with `make sine`, all eight runs (four corners in each
mode) in parallel, and run again on commit e06a33f, which gave the same
figures to the last digit. The comparator core is the compacted one, sized from its
extraction, and the arrays carry the mode 1 drivers and the share switch. In
mode 1 the record starts ten cycles later, after the pumps, so the two modes
sample the same sine at other instants and their quantisation error differs.

| Corner | Mode | SNDR (dB) | SFDR (dB) | HD2 (dBc) | HD3 (dBc) | ENOB |
|---|---|---|---|---|---|---|
| tt | 0 | 60.63 | 69.8 | -71.8 | -72.7 | 9.78 |
| ss_cold | 0 | 60.80 | 68.8 | -85.8 | -82.0 | 9.81 |
| ss_hot | 0 | 60.90 | 70.7 | -73.2 | -77.0 | 9.82 |
| ff_hot | 0 | 60.23 | 67.8 | -83.9 | -79.7 | 9.71 |
| tt | 1 | 60.86 | 68.9 | -78.9 | -74.6 | 9.82 |
| ss_cold | 1 | 62.03 | 71.7 | -76.9 | -82.8 | 10.01 |
| ss_hot | 1 | 60.99 | 71.5 | -72.4 | -72.4 | 9.84 |
| ff_hot | 1 | 60.34 | 68.4 | -79.7 | -70.2 | 9.73 |

Every corner in both modes is above the 56 dB of the specification's SNDR
rows, which are judged on the model. The two modes differ by 0.1 to 1.2 dB,
about what the quantisation error of a 64-point record allows between two sets
of sampling instants, and no harmonic stands above -70 dBc in either mode.

The run before this work (commit e33dba0, mode 0 only, the first drawn core
with three tail units) gave 60.47 dB (tt), 60.51 dB (ss_cold), 60.57 dB
(ss_hot) and 60.35 dB (ff_hot). Before the front end was made linear
(1 x 1 um units, a pair of 4 x 13/0.5 um a side at a 10 uA tail), the same
kind of record gave 55.1 dB (tt), 55.1 dB (ss_cold), 54.7 dB (ss_hot) and
51.0 dB (ff_hot), with HD3 of -52 to -59 dBc.

## Spread of a short record

A 64-point record cannot tell two sets of sampling instants apart by much
less than two decibels. An ideal quantiser over 974 codes at -1 dBFS, 31
cycles in 64 points, gives 59.64 dB at the 1st percentile, 60.72 dB at the
median and 62.74 dB at the 99th percentile of its phase and offset over 2,000
records (`python3 -m measure.quantiser_spread`). With 256 points (127 cycles)
the same spread is 60.02 to 61.28 dB, and with 4,096 points 60.41 to 60.62
dB. The differences between the two modes in the table above, and between
corners, are inside that spread, so read these records as a check that no
distortion stands out, not as an SNDR to compare.

A 64-point record resolves the third harmonic to a few dB only, and ngspice's
devices are silent in a transient run, so these figures hold quantisation,
static and dynamic distortion, but no thermal noise. The front end's static
transfer (row frontend_sndr, 41 levels, CI) gives about 60.4 to 60.5 dB with
ideal quantisation, close to these records, so the converter's SNDR on
transistors is set by quantisation over its code span (about 974 codes for
+-1.2 V), not by distortion.
