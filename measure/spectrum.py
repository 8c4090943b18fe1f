"""Spectrum of a coherent record."""

from dataclasses import dataclass
import math

import numpy as np

HARMONICS = 5
MIN_COUNT = 16


@dataclass(frozen=True)
class Spectrum:
    """Figures of one record, in dB and dBc against the signal."""

    sndr_db: float
    sfdr_db: float
    harmonics_dbc: dict

    @property
    def enob(self):
        return (self.sndr_db - 1.76) / 6.02


def check_coherent(count, cycles):
    """A record of count points must hold a whole number of cycles prime to count."""
    if isinstance(cycles, bool) or int(cycles) != cycles:
        raise ValueError(f"{cycles!r} cycles is not a whole number")
    if not 0 < cycles < count / 2:
        raise ValueError(f"{cycles} cycles do not fit below Nyquist in {count} points")
    if math.gcd(int(cycles), count) != 1:
        raise ValueError(f"{cycles} cycles share a factor with {count} points, so codes repeat")


def folded_bin(count, index):
    """Bin of a tone at index times the bin width, folded into the first Nyquist zone."""
    index %= count
    return count - index if index > count // 2 else index


def coherent_sine(count, cycles, amplitude, offset=0.0, phase=0.0):
    """Samples of a sine with cycles whole periods in count points."""
    check_coherent(count, cycles)
    times = np.arange(count)
    return offset + amplitude * np.sin(2 * np.pi * cycles * times / count + phase)


def analyse(samples, cycles, harmonics=HARMONICS):
    """SNDR, SFDR and the first harmonics of a coherent record, with no window."""
    values = np.asarray(samples, dtype=float)
    if values.ndim != 1 or values.size < MIN_COUNT:
        raise ValueError(f"a record needs at least {MIN_COUNT} samples")
    if not np.all(np.isfinite(values)):
        raise ValueError("the record holds a value that is not a number")
    count = values.size
    check_coherent(count, cycles)

    # One-sided power, DC dropped
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:count // 2] *= 2
    power[0] = 0.0
    signal = power[int(cycles)]
    if signal <= 0:
        raise ValueError("the record holds no signal")
    rest = power.copy()
    rest[int(cycles)] = 0.0
    noise = rest.sum()
    if noise <= 0:
        raise ValueError("the record holds no noise or distortion, so it cannot be a converter's")

    tones = {}
    for order in range(2, harmonics + 1):
        tone = power[folded_bin(count, order * int(cycles))]
        tones[order] = 10 * math.log10(max(tone, 1e-300) / signal)
    return Spectrum(
        sndr_db=10 * math.log10(signal / noise),
        sfdr_db=10 * math.log10(signal / rest.max()),
        harmonics_dbc=tones,
    )
