Power of sar_core with the synthesised controller, mode 1

.include "$ROOT/circuit/sar_core.spice"
.include "$ROOT/build/sar_ctrl_cells.spice"

* switching mode, the merged-capacitor search
.param mode = 1

.include "$ROOT/bench/power_common.spice"

.end
