Power of sar_core with the synthesised controller, mode 0

.include "$ROOT/circuit/sar_core.spice"
.include "$ROOT/build/sar_ctrl_cells.spice"

* switching mode, the conventional search
.param mode = 0

.include "$ROOT/bench/power_common.spice"

.end
