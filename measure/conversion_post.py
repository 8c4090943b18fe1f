"""Code error of the conversion bench."""

import math
import os
import re
import sys
from pathlib import Path

from measure import fit

FULL_SCALE = 1.2
LINEAR_INPUTS = [(2 * index - 9) / 8 * FULL_SCALE for index in range(1, 9)]
SIGN_INPUT = 0.3
END_INPUTS = [1.19, -1.19]
CODE_FILE = "codes.txt"

LINE = re.compile(r"code(\d+)\s*=\s*(\S+)")


def read_codes(path, count):
    """Codes 1 to count from the deck's file, in conversion order."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        match = LINE.fullmatch(text.strip())
        if not match:
            raise ValueError(f"{path}:{number}: cannot read '{text.strip()}'")
        index = int(match[1])
        try:
            value = float(match[2])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: '{match[2]}' is not a number")
        if index in found:
            raise ValueError(f"{path}:{number}: code{index} is given twice")

        # Accept only a whole code, since the bits are read as 0 and 1 V levels
        code = round(value)
        if abs(value - code) > 1e-3:
            raise ValueError(f"{path}:{number}: code{index} = {value:g} is not a whole code")
        found[index] = code

    missing = [index for index in range(1, count + 1) if index not in found]
    if missing:
        raise ValueError(f"{path}: no code{missing[0]}")
    extra = sorted(set(found) - set(range(1, count + 1)))
    if extra:
        raise ValueError(f"{path}: unexpected code{extra[0]}")
    codes = [found[index] for index in range(1, count + 1)]
    fit.check_codes(codes)
    return codes


def figures(codes):
    """The printed figures for codes in the deck's order: eight inputs, sign case, two end cases."""
    linear = codes[:len(LINEAR_INPUTS)]
    sign = codes[len(LINEAR_INPUTS)]
    ends = codes[len(LINEAR_INPUTS) + 1:]
    line, worst = fit.fitted_error_lsb(LINEAR_INPUTS, linear)
    return line, {
        "code_error_lsb": worst,
        "sign_code": sign,
        "sign_error_lsb": fit.worst_error_lsb(line, [SIGN_INPUT], [sign]),
        "full_scale_error_lsb": fit.worst_error_lsb(line, END_INPUTS, ends),
    }


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / CODE_FILE
    count = len(LINEAR_INPUTS) + 1 + len(END_INPUTS)

    print(f"conversion_post: reading {path}")
    try:
        codes = read_codes(path, count)
        line, values = figures(codes)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"conversion_post: fitted offset {line.offset:.2f} codes, gain {line.gain:.2f} codes/V")
    print(f"code_error_lsb = {values['code_error_lsb']:.3f}")
    print(f"sign_code = {values['sign_code']}")
    print(f"sign_error_lsb = {values['sign_error_lsb']:.3f}")
    print(f"full_scale_error_lsb = {values['full_scale_error_lsb']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
