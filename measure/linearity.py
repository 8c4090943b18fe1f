"""DNL and INL of a ramp record by the code histogram."""

from dataclasses import dataclass

import numpy as np

BITS = 10
DNL_LIMIT = 0.8
MIN_PER_CODE = 4


@dataclass(frozen=True)
class Linearity:
    """DNL and INL of the inner codes 1 to 1022, in LSB."""

    dnl: np.ndarray
    inl: np.ndarray
    missing: int

    @property
    def worst_dnl(self):
        return float(self.dnl[np.argmax(np.abs(self.dnl))])

    @property
    def worst_inl(self):
        return float(self.inl[np.argmax(np.abs(self.inl))])

    @property
    def passed(self):
        return self.missing == 0 and bool(np.all(np.abs(self.dnl) <= DNL_LIMIT))


def read_codes(path):
    """One whole code a line."""
    if not path.is_file():
        raise ValueError(f"{path} is missing")
    codes = []
    for number, text in enumerate(path.read_text().splitlines(), 1):
        text = text.strip()
        if not text:
            continue
        try:
            codes.append(int(text))
        except ValueError:
            raise ValueError(f"{path}:{number}: '{text}' is not a code") from None
    return codes


def from_ramp(codes, bits=BITS):
    """Histogram DNL and INL of a ramp that runs past both ends of the range.

    The end codes hold the overrange, so they are left out and the average count is
    taken over the inner codes. INL is the running sum of DNL, so it is the end-point
    INL of the inner codes.
    """
    values = np.asarray(codes)
    top = 2 ** bits - 1
    if values.ndim != 1 or values.size == 0:
        raise ValueError("the record holds no codes")
    if np.any(values < 0) or np.any(values > top) or not np.issubdtype(values.dtype, np.integer):
        raise ValueError(f"the record holds a code outside 0 to {top}")
    counts = np.bincount(values, minlength=top + 1)
    if counts[0] == 0 or counts[top] == 0:
        raise ValueError("the ramp does not reach both ends of the range")
    inner = counts[1:top].astype(float)
    average = inner.mean()
    if average < MIN_PER_CODE:
        raise ValueError(f"{average:.1f} hits a code is too few for a DNL")
    dnl = inner / average - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], inl.size)
    return Linearity(dnl=dnl, inl=inl, missing=int(np.count_nonzero(inner == 0)))
