# Model: the sampled node took the LSB group at the hold edge

The first model with fitted parameters gave 512 codes a volt on an ideal parameter set whose sampled node was 960 of 1024 units, where 480 were expected (tests/test_model.py, `test_ideal_codes_follow_the_charge_equation`). The controller drives `split` as `sample | split_early`, so split falls in the same time step as sample. The model's hold process ran on the falling edge of sample and read split, which Verilator had already updated to 0, so the LSB group counted as part of the sampled node. In the circuit the split switch lets go of the short only after the sampler has opened, so the group is never on the node at the hold edge.

The hold now takes split from the last tracking step, and the decision process takes the join as `!split && !sample` on the falling clock edge, which the controller never moves in that step. The same test then gave the expected codes, and the agreement bench at tt gave the transistor codes at all eleven inputs.
