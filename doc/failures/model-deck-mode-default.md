# Model: a deck's own mode default hid the row's mode

The first mode 1 run of the agreement bench (`signoff sim signoff/backstay_sar.toml agreement --corner tt --at mode=1`) ran its transistor conversion in mode 0. The corner's header, which the bench includes ahead of each deck that it composes, sets `.param mode=1.0`, but the converter harness that the conversion deck includes sets its own default `.param mode = 0` further down, and ngspice took the later line. The model, which reads the mode from SIGNOFF_MODE, would have run mode 1 against mode 0 transistors, and the two give the same codes in the ideal case, so the codes alone would not have shown it.

measure/model_runs.py now leaves out any `.param` line of a composed deck whose name the header sets, and writes it back as a comment, which is what signoff does with the decks that it runs itself. The run was stopped and made again. The mode that each run took can be read in its composed conversion.sp.
