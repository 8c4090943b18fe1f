"""Block runs and model runs of the command benches."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from measure import model_params

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "build" / "model" / "model_run"
FAILURE_MARKS = ("simulation(s) aborted", "Timestep too small", "no such vector", "singular matrix",
                 "failed to load")
INCLUDE = re.compile(r'^\s*\.include\s+"?\$ROOT/([^"\s]+)"?\s*$', re.IGNORECASE)
PARAMETER = re.compile(r"^\s*\.param\s+(\w+)\s*=", re.IGNORECASE)


class RunError(RuntimeError):
    """A block run or model run that gave no usable result."""


def environment():
    """Header, netlist and folder of this corner or sample."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise RunError(f"{missing[0]} is not set")
    return Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]), Path(os.environ["SIGNOFF_DIR"])


def switching_mode():
    """Switching mode of the run, 0 unless a row sets it (SIGNOFF_MODE)."""
    text = os.environ.get("SIGNOFF_MODE", "0").strip()
    try:
        value = float(text)
    except ValueError:
        raise RunError(f"SIGNOFF_MODE = {text!r} is not a number") from None
    if value not in (0.0, 1.0):
        raise RunError(f"SIGNOFF_MODE = {text}, expected 0 or 1")
    return int(value)


def expand(lines):
    """Deck lines with the project's own includes written in and $ROOT filled in.

    A d_cosim model names its library through $ROOT, which ngspice leaves as it is
    in a model string, so every file of the project is written into the deck.
    """
    result = []
    for line in lines:
        match = INCLUDE.match(line)
        if match:
            result += expand((ROOT / match[1]).read_text().splitlines())
        else:
            result.append(line.replace("$ROOT", str(ROOT)))
    return result


def header_parameters(header):
    """Names of the parameters that the corner's header sets."""
    names = set()
    for line in Path(header).read_text().splitlines():
        match = PARAMETER.match(line)
        if match:
            names.add(match[1].lower())
    return names


def compose(deck, header, netlist, folder):
    """A runnable copy of a bench deck: its title, the corner's header and netlist, its body.

    A deck's own default of a parameter that the header sets (mode = 0, say) is
    left out, because ngspice would take the later line and lose the row's value.
    """
    lines = deck.read_text().splitlines()
    given = header_parameters(header)
    kept = []
    for line in expand(lines[1:]):
        match = PARAMETER.match(line)
        if match and match[1].lower() in given:
            kept.append(f"* {line.strip()} (set by the corner)")
        else:
            kept.append(line)
    body = "\n".join(kept)
    text = f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"
    path = folder / f"{deck.stem}.sp"
    path.write_text(text)
    return path


def run_deck(deck, header, netlist, folder):
    """Run one deck in ngspice and return its figures."""
    path = compose(deck, header, netlist, folder)
    log = folder / f"{deck.stem}.log"
    started = time.monotonic()
    # Included files name the project as $ROOT, which ngspice reads from the environment
    environ = dict(os.environ, ROOT=str(ROOT))
    with log.open("w") as output:
        status = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=output,
                                stderr=subprocess.STDOUT, env=environ).returncode
    text = log.read_text(errors="replace")
    print(f"model_runs: {deck.name} took {time.monotonic() - started:.1f} s", flush=True)
    if status != 0:
        raise RunError(f"{deck.name}: ngspice exited with {status}, see {log}")
    for mark in FAILURE_MARKS:
        if mark in text:
            raise RunError(f"{deck.name}: '{mark}' in {log}")
    return model_params.read_figures(text)


def run_decks(decks, jobs=2):
    """Figures of several decks at this corner, by deck name, at most jobs at once."""
    header, netlist, folder = environment()
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {deck.stem: pool.submit(run_deck, deck, header, netlist, folder) for deck in decks}
        return {name: future.result() for name, future in futures.items()}


def run_model(parameters, folder, name, stimulus, seed=1, noise=True, switching=0):
    """Run the model harness in one switching mode and return its codes."""
    if not MODEL.is_file():
        raise RunError(f"{MODEL} is missing, run make model first")
    codes_path = folder / f"{name}_codes.txt"
    command = [str(MODEL), f"+params={parameters}", f"+out={codes_path}", f"+seed={seed}", f"+switching={switching}"]
    command += [f"+{key}={value}" for key, value in stimulus.items()]
    if not noise:
        command.append("+noise=0")
    started = time.monotonic()
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    print(f"model_runs: model {name} took {time.monotonic() - started:.1f} s", flush=True)
    if result.returncode != 0:
        raise RunError(f"model {name} exited with {result.returncode}: {result.stdout[-500:]}")
    codes = [int(line) for line in codes_path.read_text().split()]
    expected = int(stimulus.get("count", 0))
    if expected and len(codes) != expected:
        raise RunError(f"model {name} wrote {len(codes)} codes, not {expected}")
    return codes


def main(body):
    """Run a bench body, print its figures and exit non-zero on any failure."""
    try:
        figures = body()
    except (RunError, ValueError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0
