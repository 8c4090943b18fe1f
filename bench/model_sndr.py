"""Model SNDR at this corner from the block runs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import model_params, model_runs, spectrum  # noqa: E402

BENCH = model_runs.ROOT / "bench"
AMPLITUDE = 1.2 * 10 ** (-1 / 20)
LONG_COUNT = 4096
LONG_CYCLES = 1967
SHORT_COUNT = 64
SHORT_CYCLES = 31
SEED = 1


def corner_parameters(folder):
    """Parameter file of this corner from the weights, front, sampler, noise and offset runs."""
    decks = [BENCH / name for name in ("model_front.spice", "model_weights.spice", "sampler.spice",
                                       "noise.spice", "offset.spice")]
    parameters = model_params.corner(model_runs.run_decks(decks))
    parameters["temperature_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    path = folder / "model_params.txt"
    model_params.write(path, parameters, [f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                          "block runs of bench/model_sndr.py"])
    return path


def sine(path, folder, name, count, cycles, noise, switching):
    stimulus = {"mode": "sine", "count": count, "cycles": cycles, "amplitude": f"{AMPLITUDE:.9f}"}
    codes = model_runs.run_model(path, folder, name, stimulus, seed=SEED, noise=noise, switching=switching)
    return spectrum.analyse(codes, cycles)


def body():
    _, _, folder = model_runs.environment()
    switching = model_runs.switching_mode()
    path = corner_parameters(folder)
    print(f"model_sndr: switching mode {switching}")
    print("model_sndr: the noise draws are estimates, kT/C and the .noise figures of preamplifier and latch")
    long = sine(path, folder, "sine4096", LONG_COUNT, LONG_CYCLES, True, switching)
    quiet = sine(path, folder, "sine4096_noiseless", LONG_COUNT, LONG_CYCLES, False, switching)
    short = sine(path, folder, "sine64_noiseless", SHORT_COUNT, SHORT_CYCLES, False, switching)
    return {
        "sndr_db": long.sndr_db,
        "sfdr_db": long.sfdr_db,
        "hd3_dbc": long.harmonics_dbc[3],
        "enob": long.enob,
        "sndr_noiseless_db": quiet.sndr_db,
        "sndr64_noiseless_db": short.sndr_db,
        "hd3_64_noiseless_dbc": short.harmonics_dbc[3],
    }


if __name__ == "__main__":
    sys.exit(model_runs.main(body))
