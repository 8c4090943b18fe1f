# sizing equations and budget
import math

import numpy as np
import pytest

from sizing import budget, equations as eq, kit, preamp


def test_gain_from_conductances():
    print("stage gain of 100 uS into 25 uS and 5 uS")
    rout = eq.output_resistance([25e-6, 5e-6])
    assert rout == pytest.approx(33333.3, rel=1e-4)
    assert eq.stage_gain(100e-6, rout) == pytest.approx(3.3333, rel=1e-4)


def test_pole_of_a_node():
    print("pole of 100 uS on 1 pF")
    assert eq.pole(100e-6, 1e-12) == pytest.approx(15.915e6, rel=1e-3)


def test_pole_ratios_in_both_orders():
    print("pole ratios")
    ratios = eq.pole_ratios(10e6, {"low": 50e6, "high": 500e6})
    assert ratios == {"low": pytest.approx(5.0), "high": pytest.approx(50.0)}
    ratios = eq.pole_ratios(10e6, {"high": 500e6, "low": 50e6})
    assert min(ratios.values()) == pytest.approx(5.0)


def test_noise_floor_known_answer():
    print("load for 0.25 mV at 70 C, gain 3")
    capacitance = eq.capacitance_for_noise(70.0, 3.0, 0.25e-3, 0.7, 1.0)
    assert capacitance == pytest.approx(52.22e-15, rel=2e-3)
    noise = eq.diode_pair_input_noise(70.0, 3.0, capacitance, 0.7, 1.0)
    assert noise == pytest.approx(0.25e-3, rel=1e-9)


def test_noise_falls_with_gain():
    print("noise against gain")
    low = eq.diode_pair_input_noise(27.0, 2.0, 50e-15, 0.7, 1.0)
    high = eq.diode_pair_input_noise(27.0, 4.0, 50e-15, 0.7, 1.0)
    assert high < low


def test_mirror_ratio():
    print("mirror of ten units")
    assert eq.mirror_current(1e-6, 10.0, 1.0) == pytest.approx(10e-6)
    assert eq.mirror_current(1e-6, 10.0, 1.0, 0.88) == pytest.approx(8.8e-6)


def test_saturation_voltage():
    print("saturation voltage, normal and diode")
    assert eq.saturation_voltage(0.7, 0.5) == pytest.approx(0.2)
    assert eq.saturation_voltage(0.7, 0.5, diode=True) == pytest.approx(0.7)


def test_structure_constraints():
    print("equal lengths and symmetry")
    eq.check_equal_lengths([{"l": 1.0}, {"l": 1.0}])
    with pytest.raises(eq.ConstraintError):
        eq.check_equal_lengths([{"l": 1.0}, {"l": 2.0}])
    with pytest.raises(eq.ConstraintError):
        eq.check_symmetric({"w": 13.5, "l": 0.5}, {"w": 13.0, "l": 0.5})
    with pytest.raises(eq.ConstraintError):
        eq.check_symmetric({"w": 13.5, "l": 0.5}, {"w": 13.5, "l": 1.0})


def test_width_needs_positive_inputs():
    print("width for current")
    assert eq.width_for_current(5e-6, 0.5e-6) == pytest.approx(10.0)
    with pytest.raises(ValueError):
        eq.width_for_current(5e-6, 0.0)


def test_budget_known_answers():
    print("error budget")
    assert budget.quantisation_noise() == pytest.approx(0.6766e-3, rel=1e-3)
    assert budget.allowed_error(59.0) == pytest.approx(0.515e-3, rel=1e-2)
    assert budget.allowed_error(56.0) == pytest.approx(0.989e-3, rel=1e-2)
    assert budget.error_budget()["others"] == pytest.approx(0.465e-3, rel=1e-2)


def test_budget_floors():
    print("stage floors")
    floors = budget.stage_floors()
    assert floors["gain"] == pytest.approx(3.0)
    assert floors["load"] == pytest.approx(52.2e-15, rel=1e-2)
    assert floors["settling_constants"] == pytest.approx(math.log(2000), rel=1e-6)
    assert floors["bandwidth"] == pytest.approx(15.1e6, rel=1e-2)


def test_mim_split(tmp_path):
    print("MIM area and perimeter")
    path = tmp_path / "mim.txt"
    path.write_text("mim_large = 2.06e-13\nmim_small = 3.44e-14\n")
    area, perimeter = kit.read_mim(path)
    assert area == pytest.approx(2.0e-15, rel=1e-2)
    assert perimeter == pytest.approx(0.15e-15, rel=2e-2)
    assert eq.mim_capacitance(10.0, area, perimeter) == pytest.approx(206e-15, rel=1e-3)


def test_mim_missing_fails(tmp_path):
    print("MIM file without figures")
    path = tmp_path / "mim.txt"
    path.write_text("mim_large = 2.06e-13\n")
    with pytest.raises(kit.CharacterisationError):
        kit.read_mim(path)


def test_garbled_table_fails(tmp_path):
    print("ragged and empty sweep tables")
    path = tmp_path / "sweep.txt"
    path.write_text("v-sweep a b\n0.1 1 2\n0.2 3\n")
    with pytest.raises(kit.CharacterisationError):
        kit.read_table(path)
    path.write_text("v-sweep a b\n")
    with pytest.raises(kit.CharacterisationError):
        kit.read_table(path)


def test_curve_inversion():
    print("gate voltage for a current density")
    vgs = np.linspace(0.2, 0.6, 41)
    current = 1e-7 * np.exp((vgs - 0.4) / 0.04) * 10.0
    curves = kit.Curves(vgs, {"id": current}, 0.5, 10.0)
    assert curves.vgs_for_density(1e-7) == pytest.approx(0.4, abs=1e-3)
    assert curves.vgs_for_density(1e-6) == pytest.approx(0.4 + 0.04 * math.log(10), abs=1e-3)
    with pytest.raises(ValueError):
        curves.vgs_for_density(1.0)


def passing_result():
    return {
        "tail_vds": 0.15, "gain": 3.4, "latch_margin": 0.2, "c_out": 60e-15, "bandwidth": 90e6,
        "other_poles": {"pair gate-drain zero": 1.3e9},
        "common_mode_poles": {"tail node, common mode only": 140e6},
        "pole_ratios": {"pair gate-drain zero": 14.0, "tail node, common mode only": 1.5},
    }


def test_check_passes_a_sound_stage():
    print("stage checks on a sound stage")
    assert preamp.check(passing_result(), budget.stage_floors()) == []


@pytest.mark.parametrize("key, value, words", [
    ("tail_vds", 0.09, "tail"),
    ("gain", 2.9, "gain"),
    ("latch_margin", 0.09, "latch margin"),
    ("c_out", 40e-15, "output load"),
    ("bandwidth", 10e6, "bandwidth"),
])
def test_check_flags_each_floor(key, value, words):
    print(f"stage check on {key}")
    result = passing_result()
    result[key] = value
    failures = preamp.check(result, budget.stage_floors())
    assert len(failures) == 1 and words in failures[0]


def test_check_holds_signal_poles_only():
    print("pole ratio on the signal path and on the tail")
    result = passing_result()
    result["pole_ratios"]["pair gate-drain zero"] = 8.0
    assert len(preamp.check(result, budget.stage_floors())) == 1
    result = passing_result()
    result["pole_ratios"]["tail node, common mode only"] = 0.5
    assert preamp.check(result, budget.stage_floors()) == []
