# Runs for the serious review findings

These runs were made once each, outside CI, with `signoff sim
signoff/backstay_sar.toml BENCH --corner CORNER` on the schematic netlists, after
the sampler's boost rail and the split switch were in place. CI runs the same
benches at every corner as part of `signoff run`.

## DR-1: sampler conduction at 1.5 V, slow

Bench sampler, one sampler loaded by one cdac, Ron in ohm.

| Input (V) | 0.0 | 0.2 | 0.4 | 0.6 | 0.8 | 1.0 | 1.2 | Spread |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 227.8 | 229.3 | 230.9 | 232.5 | 234.1 | 233.6 | 227.7 | 6.4 |
| ss_hot | 284.3 | 283.8 | 285.6 | 287.4 | 288.2 | 283.2 | 274.9 | 13.3 |

The sampler conducts across the whole input range, with no dead band. With
2 kOhm plus 288 ohm into 3.7 pF the track lasts about 39 time constants.

## DR-2: comparator at 1.5 V, slow, 0 C

Bench comparator at ss_cold: the 1.2 mV decision (1.247 mV at the top plates)
after a 100 mV opposite one took the right sign, with a delay of 0.89 ns from
the latch clock edge. The sizing program (`python3 -m sizing`) predicts an
output common mode of 0.756 V at ss_cold, 0.234 V above the latch pair's
threshold of 0.522 V. An ngspice operating point of preamp and bias at ss_cold
gave the same 0.756 V.

## DR-3: sampler pedestal at typical

Bench sampler at tt, the step on the held top plate when the sampler opens, in mV.

| Input (V) | 0.0 | 0.3 | 0.6 | 0.9 | 1.2 |
|---|---|---|---|---|---|
| Pedestal (mV) | -2.36 | -2.54 | -2.96 | -3.26 | -3.48 |

The constant part of the pedestal is common to both sides and cancels. Its
slope of -0.093% of the input acts as a differential gain error, about 0.4 LSB
at 7/8 of full scale, which the two-point fit removes and the model must
reproduce. The model is to take the pedestal against input at each corner when
it is built.
