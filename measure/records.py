"""Indexed figures that a deck writes to a file."""

import math
import re

LINE = re.compile(r"([a-z_]+?)(\d+)\s*=\s*(\S+)")


def read_indexed(path, names):
    """Values by (name, index) from lines such as 'code3 = 512', each given once."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    found = {}
    for number, text in enumerate(path.read_text().splitlines(), 1):
        if not text.strip():
            continue
        match = LINE.fullmatch(text.strip())
        if not match or match[1] not in names:
            raise ValueError(f"{path}:{number}: cannot read '{text.strip()}'")
        try:
            value = float(match[3])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ValueError(f"{path}:{number}: '{match[3]}' is not a number")
        key = (match[1], int(match[2]))
        if key in found:
            raise ValueError(f"{path}:{number}: {match[1]}{match[2]} is given twice")
        found[key] = value
    return found
