# Controller flow: the mode latch has no clock

The first flow run of the controller with both switching modes (`python3 flow/run_flow.py` on the RTL of commit 28a3702) routed without violations and met timing, but the flow script stopped at OpenSTA's check_setup with "There is 1 unclocked register/latch pin" (merged$_DLATCH_N_/GATE_N) and "There is 1 unconstrained endpoint" (its D pin). A first SDC bounded mode with `set_max_delay 5.0 -from [get_ports mode]`, like the reset net, and that constrained nothing, because the latch's gate is rst_n and an unclocked latch has no required time.

The latch is open only while rst_n is low, and every register that reads it is held in reset then, so no path from mode is live once mode is held steady across the release. The SDC now puts a false path on mode and says why, and the flow script accepts those two warnings for that one latch, named in run_flow.py, and fails on any other unclocked or unconstrained pin (tests/test_flow_report.py). The run on the RTL and SDC of commit 83c7234 gave 0 violations, 2.8884 ns of setup slack at the slow corner and 0.2037 ns of hold slack at the fast corner.
