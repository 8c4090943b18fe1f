# preamplifier sizing run
import sys

from . import budget, frontend, kit, preamp, wiring
from .equations import ConstraintError


def main():
    floors = budget.report()
    kits = kit.characterise()

    # extracted wiring of the drawn core
    print("drawn wiring (sizing/wiring.toml)")
    for name, value in preamp.WIRES.items():
        print(f"  {name}_wire_ff = {value * 1e15:.2f}")
    failures = []
    if preamp.WIRING_LAYOUT != wiring.layout_digest():
        failures.append("sizing/wiring.toml comes from another layout, run python3 -m sizing.wiring")
    array, _ = wiring.read_array()
    for net, value in array.items():
        print(f"  array_{net}_ff = {value * 1e15:.2f}")
    if frontend.ARRAY_LAYOUT != wiring.layout_digest(wiring.ARRAY_LAYOUT):
        failures.append("sizing/wiring.toml comes from another array layout, run python3 -m sizing.wiring")

    print("sizing")
    sizes = preamp.size(kits, floors)
    preamp.report_sizes(sizes)

    for corner in ("ss_cold", "tt"):
        result = preamp.evaluate(kits[corner], sizes)
        preamp.report_prediction(result)
        failures += [f"{corner}: {text}" for text in preamp.check(result, floors)]

    # latch range up to the ff_hot output
    fast = preamp.evaluate(kits["ff_hot"], sizes)
    slow = preamp.evaluate(kits["ss_cold"], sizes)
    print("latch input range")
    print(f"  latch_input_low_v = {slow['output_common_mode']:.3f} (ss_cold, threshold {slow['latch_threshold']:.3f})")
    print(f"  latch_input_high_v = {fast['output_common_mode']:.3f} (ff_hot, supply {fast['vdd']})")
    print(f"  gain_ff_hot = {fast['gain']:.2f}")
    if fast["output_common_mode"] > fast["vdd"] - fast["latch_threshold"] / 2:
        failures.append("ff_hot: latch input too close to the supply")

    # front end over each corner's code span
    failures += frontend.report(kits, sizes)

    for text in failures:
        print(f"FAIL {text}")
    print(f"sizing_ok = {0 if failures else 1}")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ConstraintError, kit.CharacterisationError, wiring.WiringError, ValueError) as error:
        print(f"sizing failed: {error}")
        sys.exit(1)
