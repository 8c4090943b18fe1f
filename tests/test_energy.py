import pytest

from measure import energy

UNIT_FF = 9.2
LEVEL_V = 1.2
NO_DIVIDER = {"divider_current_na": 1e-6}


def run(cu, unit_ff=UNIT_FF):
    """Figures of a run that drew cu Cu VREF^2 a conversion."""
    return {"reference_charge_pc": cu * unit_ff * LEVEL_V * 1e-3, "unit_ff": unit_ff, "reference_v": LEVEL_V}


def test_ideal_modes_give_a_quarter():
    print("ideal array: 1365 and 342 Cu VREF^2")
    figures = energy.summary(run(1365), run(342), NO_DIVIDER)
    assert figures["mode0_cu"] == pytest.approx(1365, rel=1e-6)
    assert figures["mode1_cu"] == pytest.approx(342, rel=1e-9)
    assert figures["energy_ratio"] == pytest.approx(342 / 1365, rel=1e-6)
    assert figures["ideal_ratio"] == 0.25


def test_divider_comes_off_mode_0_alone():
    print("0.3 uA divider, 2 us a conversion, 0.6 pC, about 54 Cu VREF^2")
    divider_cu = 0.6e3 / (UNIT_FF * LEVEL_V)
    figures = energy.summary(run(1365 + divider_cu), run(342 + divider_cu), {"divider_current_na": 300})
    assert figures["divider_cu"] == pytest.approx(divider_cu, rel=1e-9)
    assert figures["divider_cu"] == pytest.approx(54.3, abs=0.1)
    assert figures["mode0_cu"] == pytest.approx(1365, rel=1e-9)
    assert figures["mode1_cu"] == pytest.approx(342 + divider_cu, rel=1e-9)
    assert figures["mode0_total_cu"] == pytest.approx(1365 + divider_cu, rel=1e-9)


def test_modes_in_the_other_order_give_the_inverse():
    print("swapped runs")
    assert energy.summary(run(342), run(1365), NO_DIVIDER)["energy_ratio"] == pytest.approx(1365 / 342, rel=1e-6)


def test_unit_scales_the_energy():
    print("twice the unit halves the energy in units")
    doubled = {**run(1365), "unit_ff": 2 * UNIT_FF}
    figures = energy.summary(doubled, {**run(342), "unit_ff": 2 * UNIT_FF}, NO_DIVIDER)
    assert figures["mode0_cu"] == pytest.approx(682.5, rel=1e-6)


@pytest.mark.parametrize("name", energy.NAMES)
def test_missing_figure_fails(name):
    print(f"run without {name}")
    broken = run(1365)
    del broken[name]
    with pytest.raises(ValueError, match=name):
        energy.summary(broken, run(342), NO_DIVIDER)
    with pytest.raises(ValueError, match=name):
        energy.summary(run(1365), broken, NO_DIVIDER)


def test_missing_divider_fails():
    print("share switch run without its current")
    with pytest.raises(ValueError, match="divider_current_na"):
        energy.summary(run(1365), run(342), {})


@pytest.mark.parametrize("name, value", [("reference_charge_pc", 0.0), ("reference_charge_pc", -15.0),
                                         ("unit_ff", 0.0), ("reference_v", 0.0)])
def test_garbled_figure_fails(name, value):
    print(f"run with {name} = {value}")
    with pytest.raises(ValueError):
        energy.summary({**run(1365), name: value}, run(342), NO_DIVIDER)


@pytest.mark.parametrize("value", [0.0, -240.0])
def test_garbled_divider_fails(value):
    print(f"divider current {value} nA")
    with pytest.raises(ValueError, match="divider"):
        energy.summary(run(1365), run(342), {"divider_current_na": value})


def test_runs_of_two_corners_fail():
    print("units of two corners")
    with pytest.raises(ValueError, match="not one corner"):
        energy.summary(run(1365), run(342, unit_ff=7.5), NO_DIVIDER)


def test_divider_above_the_total_fails():
    print("divider charge larger than the mode 0 total")
    with pytest.raises(ValueError, match="divider"):
        energy.summary(run(10), run(342), {"divider_current_na": 5000})
