"""Codes of the model against the transistor conversion on the same DC inputs."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from measure import agreement, conversion_post, model_params, model_runs  # noqa: E402

BENCH = model_runs.ROOT / "bench"


def body():
    _, _, folder = model_runs.environment()
    switching = model_runs.switching_mode()
    print(f"agreement: switching mode {switching}")
    decks = [BENCH / name for name in ("conversion.spice", "model_front.spice", "model_weights.spice",
                                       "sampler.spice", "offset.spice")]
    runs = model_runs.run_decks(decks)
    transistor = conversion_post.read_codes(folder / conversion_post.CODE_FILE, len(agreement.INPUTS))

    parameters = model_params.corner(runs)
    parameters["temperature_c"] = float(os.environ.get("SIGNOFF_TEMP", "27"))
    path = folder / "model_params.txt"
    model_params.write(path, parameters, [f"corner {os.environ.get('SIGNOFF_CORNER', '?')}, "
                                          "block runs of bench/agreement.py"])

    inputs = folder / "inputs.txt"
    inputs.write_text("".join(f"{value:.6f}\n" for value in agreement.INPUTS))
    stimulus = {"mode": "dc", "inputs": inputs, "count": len(agreement.INPUTS)}
    model = model_runs.run_model(path, folder, "dc", stimulus, noise=False, switching=switching)
    print("agreement: input, transistor code, model code")
    for value, left, right in zip(agreement.INPUTS, transistor, model):
        print(f"agreement: {value:+.4f} V  {left:4d}  {right:4d}")
    return agreement.differences(model, transistor)


if __name__ == "__main__":
    sys.exit(model_runs.main(body))
