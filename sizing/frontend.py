# front end: array, top plate and comparator input charge
import math
import re

import numpy as np

from . import budget, equations as eq, preamp, wiring
from .kit import ROOT, mim_unit

TOTAL_UNITS = 2 ** budget.BITS
INPUT_COMMON_MODE = preamp.INPUT_COMMON_MODE
SPAN_LIMIT = TOTAL_UNITS - 2
CHARGE_RATIO_SHARE = 0.25
SINE_POINTS = 256

# top-plate parasitics that the netlists do not list as wire estimates
# The sampler figure is the sampler bench's top-plate parasitic of the first cut
# (68.1 to 68.9 fF) less that cut's 63.1 fF strap estimate.
SAMPLER_OUTPUT = 5.8e-15
JOIN_TERMINAL = 1.5e-15
SHORT_TERMINAL = 0.5e-15
ARRAY_PARASITIC, ARRAY_LAYOUT = wiring.read_array()

# untrimmed comparator offset at the top plates
# Offset bench, tt, 30 mismatch samples of the drawn comparator as extracted,
# with the compacted core and the two-unit preamplifier (-19.77 to +15.20 mV at
# three sigma). The split group must keep mean plus and minus three sigma inside the codes.
OFFSET_MEAN = -2.29e-3
OFFSET_SIGMA = 5.83e-3
OFFSET_SIGMAS = 3

# first cut, computed by the same equations
FIRST_CUT = {
    "sizes": {"bias": 1.0, "tail_units": 10, "pair_finger": 13.0, "load": 1.24, "mim": 1.0,
              "filter": None, "shared_diffusions": False},
    "unit_side": 1.0,
    "split_units": 128,
    "array_strap": 63.1e-15,
    "lsb_strap": 0.0,
}


def wire_estimate(path, name):
    """Value of one wire estimate capacitor in a netlist, in farads."""
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] == name:
            match = re.fullmatch(r"([0-9.]+)f", fields[3])
            if not match:
                raise ValueError(f"{path}: cannot read {name} = {fields[3]}")
            return float(match[1]) * 1e-15
    raise ValueError(f"{path}: no wire estimate {name}")


def array_netlist():
    """Unit side and split group of the committed cdac netlist, and the drawn array's top-plate parasitic."""
    path = ROOT / "circuit" / "cdac.spice"
    text = path.read_text()
    sides = set(re.findall(r"sky130_fd_pr__cap_mim_m3_1 w=([0-9.]+) l=\1\b", text))
    if len(sides) != 1:
        raise ValueError(f"{path}: unit sides {sorted(sides)}, one expected")
    return {
        "unit_side": float(sides.pop()),
        "split_units": len(re.findall(r"^x(?:unit\d+_\d+|dummy) top_lsb ", text, re.MULTILINE)),
        "array_strap": ARRAY_PARASITIC["top"],
        "lsb_strap": ARRAY_PARASITIC["top_lsb"],
    }


def core_wires():
    path = ROOT / "circuit" / "sar_core.spice"
    return {
        "top": wire_estimate(path, "cw_top_p") + wire_estimate(path, "cw_split_top_p"),
        "lsb": wire_estimate(path, "cw_lsb_p"),
    }


# device level: charge on one pair input

def pair_at_vgs(kit, key, vgs, vsb):
    low, high, share = kit.pair_curves(vsb)
    return low.at_vgs(key, vgs) * (1 - share) + high.at_vgs(key, vgs) * share


def source_voltage(kit, sizes, differential):
    """Common source of the pair at a differential input, from the tail current."""
    width = sizes["pair_finger"] * preamp.PAIR_INSTANCES
    gate_p = INPUT_COMMON_MODE + differential / 2
    gate_n = INPUT_COMMON_MODE - differential / 2

    def excess(source):
        current = width * (pair_at_vgs(kit, "id", gate_p - source, source)
                           + pair_at_vgs(kit, "id", gate_n - source, source))
        return current - preamp.tail_current(kit, sizes, source)

    return eq.bisect(excess, 0.0, max(gate_p, gate_n))


def input_charge(kit, sizes, differential):
    """Gate charge on the P input: intrinsic charge, source overlap, and the drain and
    dummy overlaps, whose output swing the dummies cancel."""
    width = sizes["pair_finger"] * preamp.PAIR_INSTANCES
    source = source_voltage(kit, sizes, differential)
    gate = INPUT_COMMON_MODE + differential / 2
    vgs = gate - source
    intrinsic = pair_at_vgs(kit, "qg", vgs, source)
    overlap = pair_at_vgs(kit, "cgso", vgs, source) * vgs + 2 * pair_at_vgs(kit, "cgdo", vgs, source) * gate
    return width * (intrinsic + overlap)


def input_capacitance(kit, sizes, differential, step=0.01):
    """dQ/dVin of one input while the differential input moves both gates."""
    rise = input_charge(kit, sizes, differential + step)
    fall = input_charge(kit, sizes, differential - step)
    return (rise - fall) / step


# structure level: top plate

def top_parasitic(kit, sizes, array, wires):
    """Top-plate parasitic of one side while tracking: sampler, wiring, join and comparator input."""
    pins = {
        "sampler output": SAMPLER_OUTPUT,
        "array strap": array["array_strap"],
        "core wiring": wires["top"],
        "join switch": JOIN_TERMINAL,
        "comparator input, balanced": input_capacitance(kit, sizes, 0.0),
    }
    lsb = array["lsb_strap"] + wires["lsb"] + JOIN_TERMINAL + SHORT_TERMINAL
    return pins, lsb


def sampled_capacitance(kit, sizes, array, wires):
    unit = mim_unit(array["unit_side"], kit.cap)
    pins, _ = top_parasitic(kit, sizes, array, wires)
    return (TOTAL_UNITS - array["split_units"]) * unit + sum(pins.values())


# stage level: static error of the input charge

def charge_figures(kit, sizes, array, wires):
    """Balanced and steered input capacitance, their ratio to the sampled capacitance,
    and the static error of the input charge over a -1 dBFS sine."""
    balanced = input_capacitance(kit, sizes, 0.0)
    steered = 0.5 * (input_capacitance(kit, sizes, budget.FULL_SCALE / 2)
                     + input_capacitance(kit, sizes, -budget.FULL_SCALE / 2))
    sampled = sampled_capacitance(kit, sizes, array, wires)

    # differential error at the input and its part beyond a straight line
    amplitude = budget.FULL_SCALE / 2 * 10 ** (budget.SIGNAL_DBFS / 20)
    inputs = amplitude * np.sin(2 * np.pi * (np.arange(SINE_POINTS) + 0.5) / SINE_POINTS)
    error = np.array([(input_charge(kit, sizes, value) - input_charge(kit, sizes, -value)) / sampled
                      for value in inputs])
    slope = np.dot(inputs, error) / np.dot(inputs, inputs)
    static = float(np.sqrt(np.mean((error - slope * inputs) ** 2)))
    return {"balanced": balanced, "steered": steered, "sampled": sampled,
            "ratio": (balanced - steered) / sampled, "static_rms": static}


def offset_bound():
    return abs(OFFSET_MEAN) + OFFSET_SIGMAS * OFFSET_SIGMA


def split_group(kits, sizes, wires, array):
    """Smallest binary split group that keeps the full scale, moved by the comparator
    offset, inside the DAC range at every corner."""
    for power in range(1, budget.BITS):
        trial = dict(array, split_units=2 ** power)
        needs = [corner_range(kit, sizes, trial, wires)["need"] for kit in kits.values()]
        if max(needs) <= SPAN_LIMIT:
            return 2 ** power
    raise eq.ConstraintError("no split group keeps the full scale and offset inside the DAC range")


def corner_range(kit, sizes, array, wires):
    """Code span of the full scale, the codes that it needs with the offset, and the
    DAC range beyond full scale referred back to the top plates."""
    unit = mim_unit(array["unit_side"], kit.cap)
    pins, lsb = top_parasitic(kit, sizes, array, wires)
    sampled_units = TOTAL_UNITS - array["split_units"]
    span = eq.code_span(sampled_units, sum(pins.values()), unit)
    referral = eq.top_plate_referral(TOTAL_UNITS, sampled_units, sum(pins.values()), lsb, unit)
    beyond = (SPAN_LIMIT / span - 1) * budget.FULL_SCALE / 2
    return {"span": span, "need": eq.offset_span(span, offset_bound() * referral, budget.FULL_SCALE),
            "top_plate_range": beyond / referral}


def corner_budget(kit, sizes, array, wires, charge):
    """Budget of one corner over its code span, with every top-plate line referred to the input."""
    unit = mim_unit(array["unit_side"], kit.cap)
    pins, lsb = top_parasitic(kit, sizes, array, wires)
    span = eq.code_span(TOTAL_UNITS - array["split_units"], sum(pins.values()), unit)
    referral = eq.top_plate_referral(TOTAL_UNITS, TOTAL_UNITS - array["split_units"],
                                     sum(pins.values()), lsb, unit)
    quantisation = budget.FULL_SCALE / span / math.sqrt(12)
    lines = []
    for group, name, value, place in budget.LINES:
        if value is None:
            lines.append((name, quantisation))
        else:
            lines.append((name, value * (referral if place == "top plate" else 1.0)))
    codes = corner_range(kit, sizes, array, wires)
    return {
        "corner": kit.corner, "unit": unit, "span": span, "referral": referral,
        "need": codes["need"], "top_plate_range": codes["top_plate_range"],
        "parasitic": pins, "lsb_parasitic": lsb, "lines": lines,
        "sndr": eq.sndr_db(budget.signal_rms(), [value for _, value in lines]),
        "charge": charge,
    }


def report(kits, sizes, log=print):
    """Front-end budget per corner. Returns the failures."""
    failures = []
    array, wires = array_netlist(), core_wires()
    chosen = split_group(kits, sizes, wires, array)
    log("front end")
    log(f"  comparator offset at the top plates {OFFSET_MEAN * 1e3:.2f} mV mean, "
        f"{OFFSET_SIGMA * 1e3:.2f} mV sigma, {offset_bound() * 1e3:.2f} mV at {OFFSET_SIGMAS} sigma")
    log(f"  unit {array['unit_side']:g} x {array['unit_side']:g} um, "
        f"split group {chosen} units (netlist {array['split_units']})")
    if chosen != array["split_units"]:
        failures.append(f"circuit/cdac.spice has a split group of {array['split_units']} units, "
                        f"the budget needs {chosen}")

    # nonlinear input charge, new sizes against the first cut at cap low
    low = kits["ff_hot"]
    new = charge_figures(low, sizes, array, wires)
    old = charge_figures(low, FIRST_CUT["sizes"], FIRST_CUT, wires)
    log("  comparator input charge at ff_hot, cap low")
    log(f"    {'':10s} {'balanced fF':>12s} {'steered fF':>11s} {'sampled pF':>11s} {'ratio %':>8s}")
    for name, figures in (("first cut", old), ("this cut", new)):
        log(f"    {name:10s} {figures['balanced'] * 1e15:12.1f} {figures['steered'] * 1e15:11.1f} "
            f"{figures['sampled'] * 1e12:11.3f} {figures['ratio'] * 100:8.3f}")
    share = new["ratio"] / old["ratio"]
    log(f"  charge_ratio_share = {share:.3f} (at most {CHARGE_RATIO_SHARE})")
    if share > CHARGE_RATIO_SHARE:
        failures.append(f"nonlinear input charge is {share:.2f} of the first cut's, "
                        f"above {CHARGE_RATIO_SHARE}")

    # code span and budget per corner
    line = budget.line("comparator input charge, static INL")
    log("  budget per corner (mV rms at the input)")
    results = []
    for kit in kits.values():
        charge = charge_figures(kit, sizes, array, wires)
        results.append(corner_budget(kit, sizes, array, wires, charge))
    log(f"    {'line':38s}" + "".join(f" {result['corner']:>8s}" for result in results))
    for index, (name, _) in enumerate(results[0]["lines"]):
        log(f"    {name:38s}" + "".join(f" {result['lines'][index][1] * 1e3:8.3f}" for result in results))
    rows = [
        ("unit capacitance (fF)", lambda result: result["unit"] * 1e15, "8.2f"),
        ("top-plate parasitic (fF)", lambda result: sum(result["parasitic"].values()) * 1e15, "8.1f"),
        ("of which comparator input (fF)",
         lambda result: result["parasitic"]["comparator input, balanced"] * 1e15, "8.1f"),
        ("code span of +-1.2 V", lambda result: result["span"], "8.1f"),
        ("codes needed with the offset", lambda result: result["need"], "8.1f"),
        ("range beyond +-1.2 V, top plates (mV)", lambda result: result["top_plate_range"] * 1e3, "8.2f"),
        ("top-plate lines referred by", lambda result: result["referral"], "8.3f"),
        ("input charge, predicted static (mV)", lambda result: result["charge"]["static_rms"] * 1e3, "8.3f"),
        ("predicted SNDR (dB)", lambda result: result["sndr"], "8.2f"),
    ]
    for name, value, form in rows:
        log(f"    {name:38s}" + "".join(f" {value(result):{form}}" for result in results))
    for result in results:
        short = " short of the stretch target" if result["sndr"] < budget.SNDR_TARGET_DB else ""
        log(f"  sndr_{result['corner']}_db = {result['sndr']:.2f} "
            f"(target {budget.SNDR_TARGET_DB:.0f}, floor {budget.SNDR_FLOOR_DB:.0f}){short}")
        if result["need"] > SPAN_LIMIT:
            failures.append(f"{result['corner']}: +-1.2 V and the offset need {result['need']:.0f} codes")
        if result["sndr"] < budget.SNDR_FLOOR_DB:
            failures.append(f"{result['corner']}: budget predicts {result['sndr']:.2f} dB")
        if result["charge"]["static_rms"] > line:
            failures.append(f"{result['corner']}: input charge error {result['charge']['static_rms'] * 1e3:.3f} "
                            f"mV rms above its line of {line * 1e3:.3f}")
    return failures
