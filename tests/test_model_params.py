"""Tests of the model's parameters from the block runs."""

import numpy as np
import pytest

from measure import agreement, model_params

LEVELS = np.round(np.arange(-1.4, 1.45, 0.1), 10)
MAIN_FF = 9000.0
LSB_FF = 600.0
CUBIC_FC = -3.0


def front_figures(main_p=MAIN_FF, main_n=MAIN_FF, lsb=LSB_FF):
    """Front run print-out of a node with a cubic input charge, charge on P and N as the deck signs it."""
    figures = {}
    for index, level in enumerate(LEVELS):
        figures[f"level{index}"] = level
        figures[f"held_p{index}"] = main_p * level / 2 + CUBIC_FC * level ** 3 + 7.0
        figures[f"held_n{index}"] = -main_n * level / 2 + CUBIC_FC * level ** 3 + 3.0
    for side, main, sign in (("p", main_p, 1.0), ("n", main_n, -1.0)):
        figures[f"joined_low_{side}"] = -sign * 0.05 * (main + lsb)
        figures[f"joined_high_{side}"] = sign * 0.05 * (main + lsb)
    return figures


def test_figures_are_read_from_a_log():
    text = "noise\nweight_p0 = 11.09\ntop_p               =  6.03e-01\nx = 1\nx = 2\nbad = nan\nmeas = 1 at= 2\n"
    figures = model_params.read_figures(text)
    assert figures == {"weight_p0": 11.09, "top_p": 0.603, "x": 2.0}


def test_weights_need_every_bit():
    figures = {f"weight_{side}{bit}": 11.0 * 2 ** bit for side in "pn" for bit in range(10)}
    figures.update(array_p=11400.0, array_n=11420.0)
    result = model_params.weights(figures)
    assert result["weight_n9"] == pytest.approx(5632.0)
    del figures["weight_n3"]
    with pytest.raises(ValueError, match="weight_n3"):
        model_params.weights(figures)


def test_negative_weight_fails():
    figures = {f"weight_{side}{bit}": 11.0 * 2 ** bit for side in "pn" for bit in range(10)}
    figures.update(array_p=11400.0, array_n=11420.0, weight_p4=-176.0)
    with pytest.raises(ValueError, match="not positive"):
        model_params.weights(figures)


def test_front_gives_known_capacitances_and_cubic():
    result = model_params.front(front_figures(main_p=9000.0, main_n=9100.0))
    print(f"c_total_p {result['c_total_p']:.1f} fF, c_lsb_p {result['c_lsb_p']:.1f} fF")
    # the cubic adds 3 x CUBIC_FC x vd^2 ... to the local slope, small against pF
    assert result["c_lsb_p"] == pytest.approx(LSB_FF, rel=0.01)
    assert result["c_lsb_n"] == pytest.approx(LSB_FF, rel=0.01)
    fitted = 2 * np.polyfit(LEVELS[np.abs(LEVELS) <= 1.2], CUBIC_FC * LEVELS[np.abs(LEVELS) <= 1.2] ** 3, 1)[0]
    assert result["c_total_p"] == pytest.approx(9000.0 + LSB_FF + fitted, abs=1.0)
    assert result["c_total_n"] == pytest.approx(9100.0 + LSB_FF - fitted, abs=1.0)
    top = list(LEVELS).index(1.2)
    expected = CUBIC_FC * 1.2 ** 3 - fitted / 2 * 1.2
    assert result[f"charge_p{top}"] == pytest.approx(expected, abs=0.01)
    assert result[f"charge_vd{top}"] == pytest.approx(1.2)


def test_front_with_swapped_sign_fails():
    figures = front_figures()
    for index in range(len(LEVELS)):
        figures[f"held_p{index}"] = -figures[f"held_p{index}"]
    with pytest.raises(ValueError, match="positive capacitance"):
        model_params.front(figures)


def test_front_without_joined_step_fails():
    figures = front_figures()
    del figures["joined_high_n"]
    with pytest.raises(ValueError, match="joined_high_n"):
        model_params.front(figures)


def test_sampler_tables_follow_level_and_load():
    figures = {name: 200.0 + 10 * level for name, level in model_params.RON_LEVELS.items()}
    figures.update({name: -1.0 - level for name, level in model_params.PEDESTAL_LEVELS.items()})
    result = model_params.sampler(figures, load_ff=10000.0)
    assert result["ron_v6"] == pytest.approx(1.2)
    assert result["ron_ohm6"] == pytest.approx(212.0)
    assert result["ron_ohm0"] == pytest.approx(200.0)
    assert result["pedestal_v4"] == pytest.approx(1.2)
    assert result["pedestal_fc4"] == pytest.approx(-22.0)
    assert result["pedestal_fc0"] == pytest.approx(-10.0)


def test_offset_cases():
    assert model_params.offset({"offset_mv": -3.5})["offset_mv"] == -3.5
    undecided = model_params.offset({"offset_mv": 1000, "offset_input_mv": 2.1, "top_p": 0.6031, "top_n": 0.6010})
    assert undecided["offset_mv"] == pytest.approx(2.1)
    assert undecided["offset_undecided"] == 1
    with pytest.raises(ValueError, match="bound"):
        model_params.offset({"offset_mv": 1000, "offset_input_mv": 39.99, "top_p": 0.62, "top_n": 0.58})
    with pytest.raises(ValueError, match="offset_mv"):
        model_params.offset({})


def test_noise_needs_both_estimates():
    result = model_params.noise({"input_noise_uv": 185.0, "latch_noise_referred_uv": 141.0})
    assert result == {"preamp_noise_uv": 185.0, "latch_noise_uv": 141.0}
    with pytest.raises(ValueError, match="latch_noise_referred_uv"):
        model_params.noise({"input_noise_uv": 185.0})


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    model_params.write(path, {"charge_points": 3, "offset_mv": -1.25}, ["corner tt"])
    text = path.read_text()
    assert text.splitlines()[0] == "# corner tt"
    assert model_params.read_figures(text) == {"charge_points": 3, "offset_mv": -1.25}


def test_agreement_picks_the_largest_gap_in_either_order():
    base = [60, 189, 318, 447, 576, 705, 834, 963, 641, 1020, 3]
    model = list(base)
    model[1] += 2
    model[6] -= 1
    assert agreement.differences(model, base)["code_difference_lsb"] == 2
    model = list(base)
    model[1] += 1
    model[6] -= 3
    assert agreement.differences(model, base)["code_difference_lsb"] == 3
    assert agreement.differences(base, model)["code_difference_lsb"] == 3
    with pytest.raises(ValueError, match="need 11"):
        agreement.differences(base[:8], base)


def test_corner_takes_noise_only_from_a_noise_run():
    weight_figures = {f"weight_{side}{bit}": 11.0 * 2 ** bit for side in "pn" for bit in range(10)}
    weight_figures.update(array_p=11400.0, array_n=11420.0)
    sampler_figures = {name: 200.0 for name in model_params.RON_LEVELS}
    sampler_figures.update({name: -0.1 for name in model_params.PEDESTAL_LEVELS}, cp_ff=80.0)
    runs = {"model_weights": weight_figures, "model_front": front_figures(), "sampler": sampler_figures,
            "offset": {"offset_mv": -2.5}}
    quiet = model_params.corner(runs)
    assert quiet["weight_p9"] == pytest.approx(5632.0)
    assert quiet["offset_mv"] == pytest.approx(-2.5)
    assert quiet["pedestal_fc0"] == pytest.approx(-0.1e-3 * 11480.0)
    assert "preamp_noise_uv" not in quiet
    runs["noise"] = {"input_noise_uv": 185.0, "latch_noise_referred_uv": 141.0}
    noisy = model_params.corner(runs)
    assert noisy["preamp_noise_uv"] == pytest.approx(185.0)
    assert noisy["latch_noise_uv"] == pytest.approx(141.0)
