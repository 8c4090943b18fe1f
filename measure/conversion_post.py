"""Code error of the conversion bench."""

import os
import sys
from pathlib import Path

from measure import fit, records

FULL_SCALE = 1.2
LINEAR_INPUTS = [(2 * index - 9) / 8 * FULL_SCALE for index in range(1, 9)]
SIGN_INPUT = 0.3
END_INPUTS = [1.19, -1.19]
CODE_FILE = "codes.txt"

def read_codes(path, count):
    """Codes 1 to count from the deck's file, in conversion order."""
    found = {}
    for (_, index), value in records.read_indexed(path, ("code",)).items():
        # Accept only a whole code, since the bits are read as 0 and 1 V levels
        code = round(value)
        if abs(value - code) > 1e-3:
            raise ValueError(f"{path}: code{index} = {value:g} is not a whole code")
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
