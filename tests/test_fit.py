"""Tests of the two-point fit."""

import math

import pytest

from measure import fit

INPUTS = [(2 * index - 9) / 8 * 1.2 for index in range(1, 9)]
IDEAL_GAIN = 1024 / 2.4


def ideal_codes(inputs=INPUTS):
    return [round(512 + IDEAL_GAIN * volts) for volts in inputs]


def with_errors(errors):
    codes = ideal_codes()
    for index, error in errors.items():
        codes[index] += error
    return codes


# known answers
def test_ideal_codes_fit_exactly():
    line, worst = fit.fitted_error_lsb(INPUTS, ideal_codes())
    assert line.offset == pytest.approx(512)
    assert line.gain == pytest.approx(IDEAL_GAIN)
    assert worst == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("error", [2, -2])
def test_code_off_by_two_gives_two(error):
    _, worst = fit.fitted_error_lsb(INPUTS, with_errors({3: error}))
    assert worst == pytest.approx(2, abs=1e-9)


def test_offset_and_gain_are_taken_out():
    codes = [round(530 + 1.05 * IDEAL_GAIN * volts) for volts in INPUTS]
    line, worst = fit.fitted_error_lsb(INPUTS, codes)
    assert line.code(INPUTS[0]) == pytest.approx(codes[0])
    assert line.code(INPUTS[-1]) == pytest.approx(codes[-1])
    assert line.gain == pytest.approx(1.05 * IDEAL_GAIN, rel=2e-3)
    assert worst < 1


def test_end_codes_move_the_line():
    # Raise the top end by 4 codes, so the middle codes fall below the line
    codes = with_errors({7: 4})
    _, worst = fit.fitted_error_lsb(INPUTS, codes)
    assert worst == pytest.approx(4 * (INPUTS[6] - INPUTS[0]) / (INPUTS[7] - INPUTS[0]))


def test_inputs_in_any_order():
    order = [5, 0, 7, 2, 6, 1, 4, 3]
    codes = with_errors({2: 3})
    _, worst = fit.fitted_error_lsb([INPUTS[index] for index in order], [codes[index] for index in order])
    assert worst == pytest.approx(3, abs=1e-9)


# worst of unequal errors
@pytest.mark.parametrize("errors", [{2: 1, 5: -3}, {2: -3, 5: 1}, {1: 3, 6: -1}, {1: -1, 6: 3}])
def test_worst_error_wherever_it_is(errors):
    _, worst = fit.fitted_error_lsb(INPUTS, with_errors(errors))
    assert worst == pytest.approx(3, abs=1e-9)


def test_other_inputs_against_the_line():
    line = fit.two_point_line(INPUTS, ideal_codes())
    assert fit.worst_error_lsb(line, [0.3], [640]) == pytest.approx(0, abs=1e-9)
    assert fit.worst_error_lsb(line, [1.19, -1.19], [1023, 4]) == pytest.approx(1023 - 512 - IDEAL_GAIN * 1.19)
    assert fit.worst_error_lsb(line, [1.19, -1.19], [1020, 0]) == pytest.approx(512 - IDEAL_GAIN * 1.19)


# swapped sign
def test_mirrored_sign_case_is_far_off():
    line = fit.two_point_line(INPUTS, ideal_codes())
    assert fit.worst_error_lsb(line, [0.3], [1023 - 640]) == pytest.approx(2 * 0.3 * IDEAL_GAIN + 1)


def test_falling_codes_are_refused():
    with pytest.raises(ValueError, match="do not rise"):
        fit.two_point_line(INPUTS, [1023 - code for code in ideal_codes()])


# bad inputs
@pytest.mark.parametrize("bad", [1024, -1, 640.5, math.nan, "640", None, True])
def test_bad_code_is_refused(bad):
    codes = ideal_codes()
    codes[4] = bad
    with pytest.raises(ValueError):
        fit.fitted_error_lsb(INPUTS, codes)


def test_missing_code_is_refused():
    with pytest.raises(ValueError, match="8 inputs but 7 codes"):
        fit.fitted_error_lsb(INPUTS, ideal_codes()[:7])


def test_equal_inputs_are_refused():
    with pytest.raises(ValueError):
        fit.two_point_line([0.5, 0.5], [600, 610])
