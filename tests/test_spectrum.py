"""Tests of the spectrum of a coherent record."""

import math

import numpy as np
import pytest

from measure import spectrum

COUNT = 4096
CYCLES = 1987
FULL_SCALE = 2.4
AMPLITUDE = FULL_SCALE / 2 * 10 ** (-1 / 20)


def quantise(volts, bits=10):
    lsb = FULL_SCALE / 2 ** bits
    return np.clip(np.floor(volts / lsb + 2 ** (bits - 1)), 0, 2 ** bits - 1)


def test_ideal_quantiser_gives_the_textbook_figure():
    codes = quantise(spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE))
    result = spectrum.analyse(codes, CYCLES)
    print(f"ideal 10-bit at -1 dBFS: {result.sndr_db:.2f} dB")
    assert result.sndr_db == pytest.approx(6.02 * 10 + 1.76 - 1.0, abs=0.3)


def test_half_amplitude_loses_six_decibels():
    full = spectrum.analyse(quantise(spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE)), CYCLES)
    half = spectrum.analyse(quantise(spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE / 2)), CYCLES)
    assert full.sndr_db - half.sndr_db == pytest.approx(6.02, abs=0.5)


def test_known_cubic_gives_its_third_harmonic():
    cubic = 0.01
    volts = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE)
    result = spectrum.analyse(volts + cubic * volts ** 3, CYCLES)
    third = cubic * AMPLITUDE ** 3 / 4
    fundamental = AMPLITUDE + 3 * cubic * AMPLITUDE ** 3 / 4
    expected = 20 * math.log10(third / fundamental)
    assert result.harmonics_dbc[3] == pytest.approx(expected, abs=0.01)
    assert result.sndr_db == pytest.approx(-expected, abs=0.01)
    assert result.sfdr_db == pytest.approx(-expected, abs=0.01)
    assert result.harmonics_dbc[2] < -200


def test_harmonic_folds_about_nyquist():
    assert spectrum.folded_bin(64, 3 * 31) == 29
    assert spectrum.folded_bin(64, 2 * 31) == 2
    assert spectrum.folded_bin(4096, 2 * 1987) == 122
    assert spectrum.folded_bin(4096, 3 * 1987) == 1865


def test_second_harmonic_is_not_read_as_third():
    volts = spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE)
    result = spectrum.analyse(volts + 0.02 * volts ** 2, CYCLES)
    assert result.harmonics_dbc[2] > -45
    assert result.harmonics_dbc[3] < -200


@pytest.mark.parametrize("cycles", [0, 2048, 64, 31.5])
def test_incoherent_record_fails(cycles):
    with pytest.raises(ValueError):
        spectrum.analyse(quantise(spectrum.coherent_sine(COUNT, 31, AMPLITUDE)), cycles)


def test_garbled_record_fails():
    codes = quantise(spectrum.coherent_sine(COUNT, CYCLES, AMPLITUDE))
    codes[100] = np.nan
    with pytest.raises(ValueError):
        spectrum.analyse(codes, CYCLES)


def test_short_or_flat_record_fails():
    with pytest.raises(ValueError):
        spectrum.analyse([512.0] * 8, 3)
    with pytest.raises(ValueError):
        spectrum.analyse([512.0] * 64, 31)
