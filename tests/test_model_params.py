"""Tests of the model's parameters from the block runs."""

import math

import numpy as np
import pytest

from measure import agreement, model_params, model_runs

LEVELS = np.round(np.arange(-1.4, 1.45, 0.1), 10)
MAIN_FF = 9000.0
LSB_FF = 600.0
CUBIC_FC = -3.0


def bus_figures(capacitance_ff=20000.0, resistance_mohm=1.2, level=0.6, vref=1.19):
    """The front run's vcm bus prints for a bus of known capacitance and divider.

    The 1 pC step is taken as 10 uA from 100.5 to 200.5 ns, where its two ramps
    put the same charge, and the bus follows the exact RC solution.
    """
    tau = resistance_mohm * capacitance_ff
    drive = 10e-6 * resistance_mohm * 1e6

    def excess(time):
        if time <= 100.5:
            return 0.0
        if time <= 200.5:
            return drive * (1 - math.exp(-(time - 100.5) / tau))
        return excess(200.5) * math.exp(-(time - 200.5) / tau)

    times = np.linspace(100.0, 255.0, 15501)
    area_vns = np.trapezoid([excess(time) + level for time in times], times)
    return {"bus_level_v": level, "bus_stepped_v": level + excess(255.0), "bus_late_v": level + excess(1045.0),
            "bus_area_vs": area_vns * 1e-9, "vref_v": vref}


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
    figures.update(bus_figures())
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


@pytest.mark.parametrize("capacitance_ff, resistance_mohm", [(20000.0, 1.2), (10000.0, 2.4), (40000.0, 0.6)])
def test_bus_gives_known_capacitance_and_divider(capacitance_ff, resistance_mohm):
    result = model_params.bus(bus_figures(capacitance_ff, resistance_mohm, level=0.59))
    assert result["bus_capacitance_ff"] == pytest.approx(capacitance_ff, rel=2e-3)
    assert result["bus_divider_mohm"] == pytest.approx(resistance_mohm, rel=1e-2)
    assert result["bus_divider_v"] == pytest.approx(0.59)
    assert result["vref_v"] == pytest.approx(1.19)


@pytest.mark.parametrize("change", [
    {"bus_level_v": 1.3},
    {"bus_stepped_v": 0.55},
    {"bus_late_v": 0.7},
    {"bus_late_v": 0.6},
])
def test_bus_without_a_clean_step_fails(change):
    figures = bus_figures()
    figures.update(change)
    with pytest.raises(ValueError):
        model_params.bus(figures)


def test_bus_needs_every_print():
    figures = bus_figures()
    del figures["bus_area_vs"]
    with pytest.raises(ValueError, match="bus_area_vs"):
        model_params.bus(figures)


def test_corner_carries_the_bus():
    weight_figures = {f"weight_{side}{bit}": 11.0 * 2 ** bit for side in "pn" for bit in range(10)}
    weight_figures.update(array_p=11400.0, array_n=11420.0)
    sampler_figures = {name: 200.0 for name in model_params.RON_LEVELS}
    sampler_figures.update({name: -0.1 for name in model_params.PEDESTAL_LEVELS}, cp_ff=80.0)
    runs = {"model_weights": weight_figures, "model_front": front_figures(), "sampler": sampler_figures,
            "offset": {"offset_mv": -2.5}}
    parameters = model_params.corner(runs)
    assert parameters["bus_capacitance_ff"] == pytest.approx(20000.0, rel=2e-3)
    assert parameters["vref_v"] == pytest.approx(1.19)


@pytest.mark.parametrize("text, mode", [(None, 0), ("0", 0), ("1", 1), ("1.0", 1)])
def test_switching_mode_from_the_row(monkeypatch, text, mode):
    if text is None:
        monkeypatch.delenv("SIGNOFF_MODE", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_MODE", text)
    assert model_runs.switching_mode() == mode


@pytest.mark.parametrize("text", ["2", "one", "0.5"])
def test_unknown_switching_mode_fails(monkeypatch, text):
    monkeypatch.setenv("SIGNOFF_MODE", text)
    with pytest.raises(model_runs.RunError):
        model_runs.switching_mode()


def test_composed_deck_takes_the_mode_of_the_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n.param vdd=1.8\n.param mode=1.0\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param mode = 0\n.param first = {6.5 + 10*mode}\nvmode m 0 {mode}\n.end\n")
    text = model_runs.compose(deck, header, tmp_path / "cells.spice", tmp_path).read_text()
    lines = text.splitlines()
    assert lines[0] == "title"
    assert ".param mode = 0" not in lines
    assert ".param first = {6.5 + 10*mode}" in lines
    assert "vmode m 0 {mode}" in lines


def test_composed_deck_keeps_its_default_without_a_header_value(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.8\n")
    deck = tmp_path / "deck.spice"
    deck.write_text("title\n.param mode = 0\n.end\n")
    text = model_runs.compose(deck, header, tmp_path / "cells.spice", tmp_path).read_text()
    assert ".param mode = 0" in text.splitlines()
