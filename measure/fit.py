"""Two-point offset and gain fit of DC codes."""

from dataclasses import dataclass
import math

CODE_COUNT = 1024


@dataclass(frozen=True)
class Line:
    """Fitted transfer, code = offset + gain * volts."""

    offset: float
    gain: float

    def code(self, volts):
        return self.offset + self.gain * volts


def check_codes(codes):
    for code in codes:
        if isinstance(code, bool) or not isinstance(code, (int, float)) or not math.isfinite(code):
            raise ValueError(f"code {code!r} is not a number")
        if code != round(code):
            raise ValueError(f"code {code!r} is not a whole number")
        if not 0 <= code < CODE_COUNT:
            raise ValueError(f"code {code:g} is outside 0 to {CODE_COUNT - 1}")


def _pairs(inputs, codes):
    inputs, codes = list(inputs), list(codes)
    if len(inputs) != len(codes):
        raise ValueError(f"{len(inputs)} inputs but {len(codes)} codes")
    if not inputs:
        raise ValueError("no inputs")
    check_codes(codes)
    return inputs, codes


def two_point_line(inputs, codes):
    """The line through the codes of the lowest and the highest input."""
    inputs, codes = _pairs(inputs, codes)
    if len(inputs) < 2:
        raise ValueError("a two-point fit needs at least two inputs")
    low = min(range(len(inputs)), key=inputs.__getitem__)
    high = max(range(len(inputs)), key=inputs.__getitem__)
    span = inputs[high] - inputs[low]
    if span <= 0:
        raise ValueError("the inputs do not span a range")

    # Refuse a falling transfer, because a mirrored converter fits a line exactly
    gain = (codes[high] - codes[low]) / span
    if gain <= 0:
        raise ValueError(f"the codes do not rise with the input (gain {gain:g} codes/V)")
    return Line(codes[low] - gain * inputs[low], gain)


def errors_lsb(line, inputs, codes):
    """Signed code errors against the line, one an input."""
    inputs, codes = _pairs(inputs, codes)
    return [code - line.code(volts) for volts, code in zip(inputs, codes)]


def worst_error_lsb(line, inputs, codes):
    """Largest absolute code error against the line."""
    return max(abs(error) for error in errors_lsb(line, inputs, codes))


def fitted_error_lsb(inputs, codes):
    """The two-point line of the inputs and their largest absolute error against it."""
    line = two_point_line(inputs, codes)
    return line, worst_error_lsb(line, inputs, codes)
