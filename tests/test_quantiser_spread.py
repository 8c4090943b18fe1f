# ideal quantiser record spread
import math

import pytest

from measure import quantiser_spread


def test_long_record_meets_the_textbook_figure():
    print("a 4096-point record against 6.02 N + 1.76 dB")
    values = quantiser_spread.spread(4096, 1967, 974.0, -1.0, 20, 3)
    expected = 6.02 * math.log2(974.0) + 1.76 - 1.0
    assert abs(values.mean() - expected) < 0.3


def test_twice_the_span_gains_six_decibels():
    print("a span of 487 codes against one of 974")
    small = quantiser_spread.spread(4096, 1967, 487.0, -1.0, 20, 3).mean()
    large = quantiser_spread.spread(4096, 1967, 974.0, -1.0, 20, 3).mean()
    assert large - small == pytest.approx(6.02, abs=0.3)


def test_short_record_spreads_wider():
    print("64 points against 256 points")
    short = quantiser_spread.spread(64, 31, 974.0, -1.0, 400, 1)
    long = quantiser_spread.spread(256, 127, 974.0, -1.0, 400, 1)
    assert short.std() > 1.5 * long.std()


def test_incoherent_record_fails():
    print("32 cycles in 64 points")
    with pytest.raises(ValueError):
        quantiser_spread.ideal_sndr(64, 32, 974.0, -1.0, 0.0, 0.0)
