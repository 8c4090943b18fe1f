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
    assert capacitance == pytest.approx(52.22e-15, rel=2e-3, abs=0)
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
    assert budget.error_budget()["others"] == pytest.approx(0.488e-3, rel=1e-2)
    assert budget.line("comparator input charge, static INL") == pytest.approx(0.15e-3)


def test_budget_floors():
    print("stage floors")
    floors = budget.stage_floors()
    assert floors["gain"] == pytest.approx(3.0)
    assert floors["load"] == pytest.approx(52.2e-15, rel=1e-2, abs=0)
    assert floors["settling_constants"] == pytest.approx(math.log(2000), rel=1e-6)
    assert floors["bandwidth"] == pytest.approx(15.1e6, rel=1e-2)


def test_mim_split(tmp_path):
    print("MIM area and perimeter")
    path = tmp_path / "mim.txt"
    path.write_text("mim_large = 2.06e-13\nmim_small = 3.44e-14\n")
    area, perimeter = kit.read_mim(path)
    assert area == pytest.approx(2.0e-15, rel=1e-2, abs=0)
    assert perimeter == pytest.approx(0.15e-15, rel=2e-2, abs=0)
    assert eq.mim_capacitance(10.0, area, perimeter) == pytest.approx(206e-15, rel=1e-3, abs=0)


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
        "tail_vds": 0.15, "gain": 3.4, "latch_margin": 0.2, "c_out": 60e-15, "bandwidth": 20e6,
        "other_poles": {"pair gate-drain zero": 1.3e9, "tail node": 220e6},
        "pole_ratios": {"pair gate-drain zero": 65.0, "tail node": 11.0},
        "filter_fraction": 0.08, "noise_estimate": 0.2e-3,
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
    ("filter_fraction", 0.12, "bias filter"),
    ("noise_estimate", 0.3e-3, "noise"),
])
def test_check_flags_each_floor(key, value, words):
    print(f"stage check on {key}")
    result = passing_result()
    result[key] = value
    failures = preamp.check(result, budget.stage_floors())
    assert len(failures) == 1 and words in failures[0]


@pytest.mark.parametrize("name", ["pair gate-drain zero", "tail node"])
def test_check_holds_every_pole(name):
    print(f"pole ratio of {name}")
    result = passing_result()
    result["pole_ratios"][name] = 9.5
    failures = preamp.check(result, budget.stage_floors())
    assert len(failures) == 1 and name in failures[0]


def test_tail_pole_identity():
    print("tail over dominant pole, 2 A C_out / C_tail")
    assert eq.tail_pole_ratio(3.3, 100e-15, 66e-15) == pytest.approx(10.0)
    gm_load = 10e-6
    gain = 3.3
    dominant = eq.pole(gm_load, 100e-15)
    tail = eq.pole(2 * gain * gm_load, 66e-15)
    assert tail / dominant == pytest.approx(eq.tail_pole_ratio(gain, 100e-15, 66e-15))


def test_filter_corner():
    print("bias filter of 10 uS into 1.8 pF")
    assert eq.filter_corner(10e-6, 1.8e-12) == pytest.approx(0.884e6, rel=1e-3)


def test_code_span_and_referral():
    print("code span and top-plate referral")
    assert eq.code_span(992, 150e-15, 7.5e-15) == pytest.approx(1012.0)
    assert eq.code_span(896, 52 * 3.46e-15, 3.46e-15) == pytest.approx(948.0)
    factor = eq.top_plate_referral(1024, 896, 52 * 3.46e-15, 0.0, 3.46e-15)
    assert factor == pytest.approx(1076 / 948)
    assert eq.top_plate_referral(1024, 992, 0.0, 0.0, 9e-15) == pytest.approx(1024 / 992)


def test_offset_widens_the_span():
    print("codes needed for +-1.2 V with an offset of either sign")
    assert eq.offset_span(1000.0, 0.012, 2.4) == pytest.approx(1010.0)
    assert eq.offset_span(1000.0, -0.012, 2.4) == pytest.approx(1010.0)
    assert eq.offset_span(960.0, 0.0, 2.4) == pytest.approx(960.0)


def test_sndr_of_quantisation_alone():
    print("SNDR of quantisation alone at -1 dBFS")
    assert eq.sndr_db(budget.signal_rms(), [budget.quantisation_noise()]) == pytest.approx(60.96, abs=0.01)
    assert eq.sndr_db(1.0, [0.001, 0.001]) == pytest.approx(60.0 - 10 * math.log10(2))


def test_bisect_in_both_directions():
    print("bisection of rising and falling functions")
    assert eq.bisect(lambda x: x - 0.3, 0.0, 1.0) == pytest.approx(0.3, abs=1e-9)
    assert eq.bisect(lambda x: 0.7 - x, 0.0, 1.0) == pytest.approx(0.7, abs=1e-9)
    with pytest.raises(eq.ConstraintError):
        eq.bisect(lambda x: x + 1.0, 0.0, 1.0)


def test_unit_capacitance_from_the_kit():
    print("2 x 2 um unit at its three cap corners")
    assert kit.mim_unit(2.0, "nom") == pytest.approx(9.245e-15, rel=1e-3, abs=0)
    assert kit.mim_unit(2.0, "high") == pytest.approx(11.24e-15, rel=1e-3, abs=0)
    assert kit.mim_unit(2.0, "low") == pytest.approx(7.517e-15, rel=1e-3, abs=0)
    assert kit.mim_unit(1.0, "low") == pytest.approx(1.98e-15, rel=2e-3, abs=0)


def test_split_group_of_the_netlist():
    print("unit and split group read from circuit/cdac.spice, top plates from the drawn array")
    from sizing import frontend
    array = frontend.array_netlist()
    assert array["unit_side"] == 2.0
    assert array["split_units"] == 64
    assert array["array_strap"] == pytest.approx(151.19e-15, rel=1e-6, abs=0)
    assert array["lsb_strap"] == pytest.approx(13.49e-15, rel=1e-6, abs=0)


def test_wire_estimate_missing_fails(tmp_path):
    print("netlist without the wire estimate")
    from sizing import frontend
    path = tmp_path / "cdac.spice"
    path.write_text("* cdac\ncw_other top vss 1f\n")
    with pytest.raises(ValueError, match="no wire estimate cw_top"):
        frontend.wire_estimate(path, "cw_top")
