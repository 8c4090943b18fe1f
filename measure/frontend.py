"""Static transfer of the front-end bench and the SNDR that it implies."""

import os
import sys
from pathlib import Path

import numpy as np

from measure import records, spectrum

BITS = 10
CODES = 2 ** BITS
FULL_SCALE = 1.2
SIGNAL_DBFS = -1.0
RECORD = 4096
SAMPLE_RATE = 500e3
SIGNAL_BIN = 1965
LEAST_LEVELS = 32
RESIDUE_FILE = "residues.txt"
FIELDS = ("level", "code", "second_code", "residue", "second_residue")


def read_levels(path):
    """Rows of (level, code, second code, residue, second residue), in level order."""
    found = {(index, field): value
             for (field, index), value in records.read_indexed(path, FIELDS).items()}

    count = 1 + max((index for index, _ in found), default=-1)
    rows = []
    for index in range(count):
        missing = [field for field in FIELDS if (index, field) not in found]
        if missing:
            raise ValueError(f"{path}: no {missing[0]}{index}")
        rows.append(tuple(found[(index, field)] for field in FIELDS))
    if count < LEAST_LEVELS:
        raise ValueError(f"{path}: {count} levels, at least {LEAST_LEVELS} are needed")
    return rows


def transfer(rows):
    """Levels (V) and their effective codes, from the residue at two codes.

    The residue falls by one DAC step per code, so the code that would null it is
    the level's code plus the residue over the local step.
    """
    levels, codes = [], []
    for level, code, second_code, residue, second_residue in rows:
        if code == second_code:
            raise ValueError(f"level {level:g} V: both codes are {code:g}")
        step = (residue - second_residue) / (second_code - code)
        if not step > 0:
            raise ValueError(f"level {level:g} V: the DAC step is {step:g} V, not positive")
        levels.append(level)
        codes.append(code + residue / step)
    levels, codes = np.array(levels), np.array(codes)
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels are not in rising order")
    if levels[0] > -FULL_SCALE or levels[-1] < FULL_SCALE:
        raise ValueError(f"levels span {levels[0]:g} to {levels[-1]:g} V, not the full scale")
    return levels, codes


def spline(x, y):
    """Natural cubic spline through (x, y), as a function of new points."""
    count = len(x)
    width = np.diff(x)
    matrix = np.zeros((count, count))
    right = np.zeros(count)
    matrix[0, 0] = matrix[-1, -1] = 1.0
    for index in range(1, count - 1):
        matrix[index, index - 1] = width[index - 1]
        matrix[index, index] = 2 * (width[index - 1] + width[index])
        matrix[index, index + 1] = width[index]
        right[index] = 3 * ((y[index + 1] - y[index]) / width[index]
                            - (y[index] - y[index - 1]) / width[index - 1])
    curvature = np.linalg.solve(matrix, right)

    def evaluate(points):
        points = np.asarray(points, dtype=float)
        if np.any(points < x[0]) or np.any(points > x[-1]):
            raise ValueError("spline asked outside the measured levels")
        index = np.clip(np.searchsorted(x, points) - 1, 0, count - 2)
        span = width[index]
        offset = points - x[index]
        slope = ((y[index + 1] - y[index]) / span
                 - span * (2 * curvature[index] + curvature[index + 1]) / 3)
        cubic = (curvature[index + 1] - curvature[index]) / (3 * span)
        return y[index] + slope * offset + curvature[index] * offset ** 2 + cubic * offset ** 3

    return evaluate


def line_fit(levels, codes):
    """Least-squares gain (codes/V) and offset over the levels inside the full scale."""
    inside = np.abs(levels) <= FULL_SCALE + 1e-9
    gain, offset = np.polyfit(levels[inside], codes[inside], 1)
    return gain, offset, inside


def spectrum_figures(curve):
    """SNDR and third harmonic of a -1 dBFS coherent sine through the transfer, ideal quantiser."""
    amplitude = FULL_SCALE * 10 ** (SIGNAL_DBFS / 20)
    volts = spectrum.coherent_sine(RECORD, SIGNAL_BIN, amplitude)
    output = np.clip(np.floor(curve(volts)), 0, CODES - 1)
    result = spectrum.analyse(output, SIGNAL_BIN)
    return {
        "sndr_db": result.sndr_db,
        "hd3_dbc": result.harmonics_dbc[3],
        "frequency_khz": SIGNAL_BIN * SAMPLE_RATE / RECORD / 1e3,
    }


def figures(levels, codes):
    gain, offset, inside = line_fit(levels, codes)
    inl = codes - (gain * levels + offset)
    curve = spline(levels, codes)
    ends = curve([-FULL_SCALE, FULL_SCALE])
    values = spectrum_figures(curve)
    values.update({
        "inl_peak_lsb": float(np.max(np.abs(inl[inside]))),
        "inl_rms_lsb": float(np.sqrt(np.mean(inl[inside] ** 2))),
        "gain_codes_per_v": float(gain),
        "offset_codes": float(offset - CODES / 2),
        "span_codes": float(ends[1] - ends[0]),
        "low_end_code": float(ends[0]),
        "high_end_code": float(ends[1]),
    })
    return values


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("error: SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    path = Path(folder) / RESIDUE_FILE
    print(f"frontend: reading {path}")
    try:
        levels, codes = transfer(read_levels(path))
        values = figures(levels, codes)
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    print(f"frontend: {len(levels)} levels, sine at {values['frequency_khz']:.2f} kHz, "
          f"{RECORD} points")
    for level, code in zip(levels, codes):
        print(f"frontend: {level:+.4f} V -> {code:8.3f}")
    print(f"sndr_db = {values['sndr_db']:.2f}")
    print(f"hd3_dbc = {values['hd3_dbc']:.2f}")
    print(f"inl_peak_lsb = {values['inl_peak_lsb']:.3f}")
    print(f"inl_rms_lsb = {values['inl_rms_lsb']:.3f}")
    print(f"gain_codes_per_v = {values['gain_codes_per_v']:.2f}")
    print(f"span_codes = {values['span_codes']:.1f}")
    print(f"low_end_code = {values['low_end_code']:.1f}")
    print(f"high_end_code = {values['high_end_code']:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
