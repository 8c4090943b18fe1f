"""Spectrum of the transistor-level sine run."""

import os
import sys
from pathlib import Path

from measure import conversion_post, spectrum

COUNT = 64
CYCLES = 31
SAMPLE_RATE = 500e3


def figures(codes):
    result = spectrum.analyse(codes, CYCLES)
    return {
        "sndr_db": result.sndr_db,
        "sfdr_db": result.sfdr_db,
        "hd2_dbc": result.harmonics_dbc[2],
        "hd3_dbc": result.harmonics_dbc[3],
        "enob": result.enob,
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / conversion_post.CODE_FILE
    print(f"sine_post: reading {COUNT} codes from {path}, {CYCLES} cycles, "
          f"{CYCLES / COUNT * SAMPLE_RATE / 1e3:.2f} kHz")
    try:
        codes = conversion_post.read_codes(path, COUNT)
        values = figures(codes)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
