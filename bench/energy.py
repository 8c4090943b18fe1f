"""Reference energy of mode 0 and mode 1 over the conversion bench's eight DC inputs."""

import os
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import conversion_post, energy, model_params, model_runs  # noqa: E402

DECK = model_runs.ROOT / "bench" / "conversion.spice"
DIVIDER_DECK = model_runs.ROOT / "bench" / "share_switch.spice"
DEFAULT_MODE = ".param mode = 0"


def run_mode(mode, header, netlist, folder):
    """Run the conversion deck in one mode in a folder of its own, return its figures and codes."""
    place = folder / f"mode{mode}"
    place.mkdir(exist_ok=True)
    path = model_runs.compose(DECK, header, netlist, place)
    text = path.read_text()
    # Set the mode where the harness gives its default
    if text.count(DEFAULT_MODE) != 1:
        raise model_runs.RunError(f"{path}: the harness has no single '{DEFAULT_MODE}' line")
    path.write_text(text.replace(DEFAULT_MODE, f".param mode = {mode}"))

    log = place / "conversion.log"
    print(f"energy: mode {mode} conversion started", flush=True)
    started = time.monotonic()
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=place, stdout=output,
                                stderr=subprocess.STDOUT, env=dict(os.environ, ROOT=str(model_runs.ROOT))).returncode
    print(f"energy: mode {mode} conversion took {time.monotonic() - started:.1f} s", flush=True)
    result = log.read_text(errors="replace")
    if status != 0:
        raise model_runs.RunError(f"mode {mode}: ngspice exited with {status}, see {log}")
    for mark in model_runs.FAILURE_MARKS:
        if mark in result:
            raise model_runs.RunError(f"mode {mode}: '{mark}' in {log}")
    count = len(conversion_post.LINEAR_INPUTS) + 1 + len(conversion_post.END_INPUTS)
    codes = conversion_post.read_codes(place / conversion_post.CODE_FILE, count)
    return model_params.read_figures(result), codes


def body():
    header, netlist, folder = model_runs.environment()
    divider = model_runs.run_deck(DIVIDER_DECK, header, netlist, folder)
    print(f"energy: vcm divider draws {divider.get('divider_current_na', float('nan')):.1f} nA", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        futures = [pool.submit(run_mode, mode, header, netlist, folder) for mode in (0, 1)]
        (conventional, codes0), (merged, codes1) = (future.result() for future in futures)

    figures = energy.summary(conventional, merged, divider)
    for mode, codes in ((0, codes0), (1, codes1)):
        _, values = conversion_post.figures(codes)
        figures[f"mode{mode}_code_error_lsb"] = values["code_error_lsb"]
        print(f"energy: mode {mode} codes {' '.join(str(code) for code in codes[:8])}")
    print(f"energy: per conversion in Cu VREF^2 (Cu {figures['unit_ff']:.3f} fF): "
          f"mode 0 {figures['mode0_cu']:.1f} ({figures['mode0_total_cu']:.1f} with the divider), "
          f"mode 1 {figures['mode1_cu']:.1f} with the divider, "
          f"ratio {figures['energy_ratio']:.3f} against the ideal {energy.IDEAL_RATIO:g}")
    return figures


if __name__ == "__main__":
    sys.exit(model_runs.main(body))
