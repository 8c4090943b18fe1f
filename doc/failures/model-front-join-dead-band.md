# Model: the front-end charge sweep caught the join's dead band

The first front-end run for the model swept the differential top-plate voltage with the LSB group joined, in levels of 30 ns. At ss_cold it gave a charge bump of about 80 fC near +0.7 V on the P side and near -0.3 V on the N side, and the model built on it gave 49.1 dB with an SFDR of 54.9 dB, where the same run at 1.9 V gave 60.3 dB. The bump sat where one top plate is between 0.8 and 1.0 V. There the join's NMOS and PMOS both barely conduct at 1.5 V, so the LSB plates lagged the 30 ns levels and their charge was missing from those levels. In a conversion the residue has left that band long before the LSB trials.

bench/model_front.spice now sweeps with the LSB group off the node, where the comparator input and the sampler junctions sit, and takes the group's capacitance from two small steps at 0 V with the group joined. The model at ss_cold then gave 60.1 dB.
