"""Tests of the histogram DNL and INL."""

import numpy as np
import pytest

from measure import linearity

HITS = 32


def ramp_codes(widths):
    """Codes of a fine ramp through a converter whose inner code k is widths[k-1] LSB wide."""
    edges = np.concatenate([[0.0], np.cumsum(widths)]) + 1.0
    levels = np.linspace(0.0, edges[-1] + 1.0, int((edges[-1] + 1.0) * HITS), endpoint=False)
    return np.searchsorted(edges, levels, side="right").astype(int)


def test_ideal_converter_has_no_dnl():
    result = linearity.from_ramp(ramp_codes(np.ones(1022)))
    print(f"ideal: worst DNL {result.worst_dnl:.3f}, worst INL {result.worst_inl:.3f}")
    assert np.max(np.abs(result.dnl)) < 0.05
    assert np.max(np.abs(result.inl)) < 0.05
    assert result.missing == 0
    assert result.passed


def test_wide_and_narrow_code_give_their_dnl():
    widths = np.ones(1022)
    widths[299] = 1.5
    widths[300] = 0.5
    result = linearity.from_ramp(ramp_codes(widths))
    assert result.dnl[299] == pytest.approx(0.5, abs=0.05)
    assert result.dnl[300] == pytest.approx(-0.5, abs=0.05)
    assert result.passed


def test_worst_dnl_is_picked_in_either_order():
    widths = np.ones(1022)
    widths[100] = 1.6
    widths[700] = 0.3
    first = linearity.from_ramp(ramp_codes(widths))
    widths = np.ones(1022)
    widths[100] = 0.4
    widths[700] = 1.7
    second = linearity.from_ramp(ramp_codes(widths))
    print(f"worst DNL {first.worst_dnl:.3f} and {second.worst_dnl:.3f}")
    assert first.worst_dnl == pytest.approx(-0.7, abs=0.05)
    assert second.worst_dnl == pytest.approx(0.7, abs=0.05)


def test_dnl_beyond_limit_fails():
    widths = np.ones(1022)
    widths[500] = 1.9
    assert not linearity.from_ramp(ramp_codes(widths)).passed


def test_missing_code_fails_and_counts():
    widths = np.ones(1022)
    widths[400] = 0.0
    widths[401] = 2.0
    result = linearity.from_ramp(ramp_codes(widths))
    assert result.missing == 1
    assert result.dnl[400] == pytest.approx(-1.0, abs=1e-9)
    assert not result.passed


def test_step_in_widths_gives_inl_of_the_right_sign():
    widths = np.ones(1022)
    widths[:511] = 1.002
    widths[511:] = 0.998
    result = linearity.from_ramp(ramp_codes(widths))
    assert result.inl[511] > 0.3
    assert result.worst_inl > 0


def test_ramp_that_misses_an_end_fails():
    codes = ramp_codes(np.ones(1022))
    with pytest.raises(ValueError, match="both ends"):
        linearity.from_ramp(codes[codes < 1023])


def test_code_out_of_range_fails():
    codes = ramp_codes(np.ones(1022))
    codes[10] = 1024
    with pytest.raises(ValueError, match="outside"):
        linearity.from_ramp(codes)


def test_short_record_fails():
    with pytest.raises(ValueError, match="too few"):
        linearity.from_ramp(np.arange(1024))


def test_garbled_code_file_fails(tmp_path):
    from pathlib import Path
    case = Path(__file__).parent / "cases" / "model_codes_garbled.txt"
    with pytest.raises(ValueError, match="not a code"):
        linearity.read_codes(case)
    with pytest.raises(ValueError, match="missing"):
        linearity.read_codes(tmp_path / "none.txt")
