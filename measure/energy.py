"""Reference energy of the two switching modes."""

IDEAL_RATIO = 0.25
CONVERSIONS = 8
FRAME_S = 12 / 6e6
NAMES = ("reference_charge_pc", "unit_ff", "reference_v")


def need(figures, source):
    """The three figures of one conversion run, checked for sense."""
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise ValueError(f"{source}: no {missing[0]}")
    charge, unit, level = (figures[name] for name in NAMES)
    if charge <= 0:
        raise ValueError(f"{source}: reference charge {charge:g} pC is not positive")
    if not 1 <= unit <= 20:
        raise ValueError(f"{source}: unit capacitance {unit:g} fF is not a 2 x 2 um MIM")
    if not 0.5 <= level <= 2:
        raise ValueError(f"{source}: reference level {level:g} V is not a reference")
    return charge, unit, level


def in_unit_energy(charge_pc, unit_ff, level_v):
    """Charge drawn from VREF a conversion, as energy in Cu VREF^2."""
    return charge_pc * 1e3 / (unit_ff * level_v)


def summary(conventional, merged, divider):
    """Figures of a mode 0 run, a mode 1 run and a share switch run at one corner.

    The vcm divider draws from VREF in both modes. Mode 0 is taken without the
    divider's charge, as the share switch bench measures it, and mode 1 with
    everything that VREF gave, so the divider counts against mode 1 alone.
    """
    charge0, unit0, level0 = need(conventional, "mode 0 run")
    charge1, unit1, level1 = need(merged, "mode 1 run")
    if "divider_current_na" not in divider:
        raise ValueError("share switch run: no divider_current_na")
    divider_na = divider["divider_current_na"]
    if divider_na <= 0:
        raise ValueError(f"share switch run: divider current {divider_na:g} nA is not positive")
    if abs(unit0 - unit1) > 1e-3 * unit0:
        raise ValueError(f"the two runs have units of {unit0:g} and {unit1:g} fF, not one corner")
    divider_pc = divider_na * 1e-9 * FRAME_S * 1e12
    if divider_pc >= charge0:
        raise ValueError(f"divider charge {divider_pc:g} pC is not below the mode 0 total {charge0:g} pC")
    mode0 = in_unit_energy(charge0 - divider_pc, unit0, level0)
    mode1 = in_unit_energy(charge1, unit1, level1)
    return {
        "mode0_total_cu": in_unit_energy(charge0, unit0, level0),
        "mode0_cu": mode0,
        "mode1_cu": mode1,
        "divider_cu": in_unit_energy(divider_pc, unit0, level0),
        "unit_ff": unit0,
        "energy_ratio": mode1 / mode0,
        "ideal_ratio": IDEAL_RATIO,
    }
