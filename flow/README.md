# Controller layout flow

The SAR controller (rtl/sar_ctrl.sv) is placed and routed by the stock
OpenROAD-flow-scripts flow on the sky130hd platform, from synthesis to the
final routed layout. The routed design is then timed by OpenSTA at a slow and a
fast corner, each loaded in a session of its own with parasitics extracted
from the routed layout by OpenRCX.

## Running the flow

Run the flow from the project's root:

    make flow

The run takes about a minute and a half on two threads. ORFS writes its logs,
reports and results to build/flow/ (under `signoff`, to the bench's own
folder), and the routed layout is
build/flow/results/sky130hd/sar_ctrl/base/6_final.gds. The folder is removed at
the start of each run, because ORFS would otherwise keep stages that it takes
to be up to date.

After a run, `make flow-plot` draws the routed layout into
doc/plots/controller_layout.png with KLayout.

The flow's `make lvs` target fails as installed, so the flow stops at `finish`
and no LVS is run on the controller.

## Files

| File | Use |
|---|---|
| config.mk | the ORFS design configuration |
| sar_ctrl.sdc | clock, port and reset constraints, used by the flow and by the final timing |
| sta.tcl | the timing of the routed design at one corner |
| run_flow.py | runs ORFS and both timing sessions, then prints the figures |
| plot_layout.py | the picture of the routed layout |
| synth.tcl, cells_to_spice.py | the separate synthesis for the transistor-level power bench |

## Floorplan

The die is 70 x 70 um with a core of 58.9 x 59.2 um. The controller with both
switching modes occupies 61% of the core (2051 um^2) after the floorplan and
75% (2536 um^2) in the flow's final report, at a placement density of 0.55. Pins are placed by
the flow.

## Corners

The flow repairs and reports at two corners (CORNERS = slow fast). Both lie
outside the converter's corners, so that the slack covers them.

| Corner | Liberty | RC rules | Covers |
|---|---|---|---|
| slow | sky130_fd_sc_hd__ss_n40C_1v40 | rules.openrcx.sky130A.max.calibre | ss at 1.5 V, 0 to 70 C |
| fast | sky130_fd_sc_hd__ff_n40C_1v95 | rules.openrcx.sky130A.min.calibre | ff at 1.9 V, 70 C |

At 1.4 V the kit's slow cells are slower cold than hot (dfxtp_1 clock to
output is 1.13 ns at -40 C against 0.84 ns at 100 C, least load and slew), so
the cold view is used. The flow's own repair uses the platform's single RC
table, and only the final timing uses the kit's RC corners.

## Constraints

Every delay is referred to the clock at the controller's clk pin, which
also clocks the comparator through one inverter. The SDC carries a 5%
derate, early and late, on cells and nets.

| Item | Constraint | Reason |
|---|---|---|
| clk | 166.67 ns, uncertainty 0.25 ns setup and 0.10 ns hold, driven by a buf_2 | 6 MHz |
| comp | 0 to 20 ns after the falling edge, driven by a nand2_1 | the latch decides within 20 ns, and the SR latch holds the previous decision until then |
| dp, dn, share, sample | settled 40 ns before the falling edge, still for 20 ns after it | DAC settling before the decision, and a quiet top plate during it |
| split | settled 40 ns before the falling edge after the hold edge, and 40 ns before the rising edge after its own rise | the hold edge as for sample, and the LSB short on before the register returns to mid-code |
| code, done | settled half a period before the next rising edge | the chip's logic reads them on that edge |
| rst_n | at most 5 ns to every register, no hold check | asynchronous reset |
| mode | false path, driven by a buf_2 | read only by a latch that is open while rst_n is low |

The loads are the gates of the DAC's bottom-plate inverters (66 fF for bit 9
down to 4.2 fF for bits 5 to 0, from a gate-charge run at tt) with about
15 fF of route, 25 fF on sample, 5 fF on split and 20 fF on code and done.
Each share[k] has the load of dp[k], because it gates the release devices of
the same driver as well as the two share switches of bit k.

mode must be held steady from the assertion of rst_n until after its release.
The latch that reads it is open only while rst_n is low, and every register
behind it is then held in reset, so no path from mode is live. Its gate is
rst_n, which is not a clock, so OpenSTA lists that latch's gate as unclocked
and its data pin as unconstrained. run_flow.py accepts those two warnings for
that latch (merged$_DLATCH_N_) alone, and fails on any other.

split rises by design on the falling edge of the last cycle, while the latch
decides bit 0, so it is not held to the quiet window of the other DAC
outputs. The split switch's RC stage times the join's opening from that edge
("Controller flow: split held to the decision window" in doc/failures).

## Results

The script prints the routing and antenna violations, and the worst setup and
hold slack of each corner and over both.

| Figure | Name | Last run |
|---|---|---|
| detailed-routing violations plus nets that break the antenna rule | route_violations | 0 |
| worst setup slack, slow and fast | setup_slack_ns | 2.8634 ns (slow) |
| worst hold slack, slow and fast | hold_slack_ns | 0.2038 ns (fast) |

The last run was `python3 flow/run_flow.py` on the RTL and SDC of commit
a057c82, the controller with both switching modes. The worst setup path is
the reset net, which reaches dp[9]'s set pin in 2.33 ns against the 5 ns bound
at the slow corner. The worst clocked setup path is bit 9 to its output,
35.9 ns of slack. The worst hold path is a register's own feedback at the
fast corner.
