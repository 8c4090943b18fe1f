"""Model DNL of this mismatch sample from its arrays and comparator offset."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import linearity, model_params, model_runs  # noqa: E402

BENCH = model_runs.ROOT / "bench"
HITS_PER_CODE = 32
OVERRANGE = 1.1
TRACK_STEP_NS = 10


def sample_parameters(folder):
    """Parameter file of this sample: its weights and offset, the rest estimated."""
    decks = [BENCH / "model_weights.spice", BENCH / "offset.spice"]
    runs = model_runs.run_decks(decks, jobs=1)
    weights = model_params.weights(runs["model_weights"])
    parameters = {name: value for name, value in weights.items() if name.startswith("weight")}
    parameters.update(model_params.estimated_capacitance(weights))
    found = model_params.offset(runs["offset"])
    parameters["offset_mv"] = found["offset_mv"]
    parameters["temperature_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    parameters["track_step_ns"] = float(TRACK_STEP_NS)
    path = folder / "model_params.txt"
    sample = os.environ.get("SIGNOFF_SEED") or "nominal"
    model_params.write(path, parameters, [f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, sample {sample}, "
                                          "block runs of bench/model_dnl.py"])
    return path, parameters, found["offset_undecided"]


def full_scale(parameters):
    """Differential input that reaches the last code, from the weights and capacitances."""
    main = parameters["c_total_p"] - parameters["c_lsb_p"]
    unit = parameters["weight_p0"] + parameters["weight_n0"]
    return 2 ** (model_params.BITS - 1) * unit / main


def body():
    _, _, folder = model_runs.environment()
    path, parameters, undecided = sample_parameters(folder)
    span = OVERRANGE * full_scale(parameters) + abs(parameters["offset_mv"]) * 1e-3
    count = int(2 ** model_params.BITS * OVERRANGE * HITS_PER_CODE)
    print(f"model_dnl: ramp of {count} conversions from {-span:.3f} to {span:.3f} V, noise off")
    stimulus = {"mode": "ramp", "count": count, "start": f"{-span:.6f}", "stop": f"{span:.6f}",
                "step": TRACK_STEP_NS}
    codes = model_runs.run_model(path, folder, "ramp", stimulus, noise=False)
    result = linearity.from_ramp(codes)
    return {
        "dnl_pass": 1.0 if result.passed else 0.0,
        "worst_dnl_lsb": result.worst_dnl,
        "worst_inl_lsb": result.worst_inl,
        "missing_codes": float(result.missing),
        "offset_mv": parameters["offset_mv"],
        "offset_undecided": float(undecided),
    }


if __name__ == "__main__":
    sys.exit(model_runs.main(body))
