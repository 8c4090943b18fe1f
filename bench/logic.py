#!/usr/bin/env python3
"""controller logic bench"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from measure import logic  # noqa: E402

# Exact codes need the model's noise off; its seed is fixed all the same.
RUNS = [
    ("controller", ["build/tb/sar_ctrl_tb", "+noise=0", "+seed=1"], "bench_failures", "bench_checks"),
    ("reset", ["vvp", "-n", "build/tb/reset_test.vvp"], "reset_unknown_outputs", "reset_checks"),
]
LOG_TAIL = 40


def run(name, command, folder):
    """Run one step into its log, and stop the bench if it fails."""
    log = folder / f"{name}.log"
    with log.open("w") as out:
        result = subprocess.run(command, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        sys.stderr.write("\n".join(text.splitlines()[-LOG_TAIL:]) + "\n")
        sys.exit(f"logic: {name} exited with {result.returncode}, see {log}")
    return text


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # build both testbenches
    print("logic: building the testbenches", flush=True)
    run("build", ["make", "--no-print-directory", "tb"], folder)

    # run each and read its count
    for name, command, failures, checks in RUNS:
        print(f"logic: running the {name} testbench", flush=True)
        text = run(name, command, folder)
        try:
            found, made = logic.read_run(text, failures, checks)
        except ValueError as error:
            sys.exit(f"logic: {folder / (name + '.log')}: {error}")
        print(f"{failures} = {found}")
        print(f"{checks} = {made}", flush=True)


if __name__ == "__main__":
    main()
