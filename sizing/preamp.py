# preamplifier and bias sizing
import math

from . import budget, equations as eq, wiring
from .kit import LENGTHS

INPUT_COMMON_MODE = 0.6
BIAS_CURRENT = 1e-6
TAIL_UNIT_COUNTS = list(range(2, 11))
TAIL_FLOOR = 0.1
TAIL_KEEP = 0.8
LATCH_MARGIN = 0.1
GAIN_MARGIN = 1.1
POLE_RATIO = 10.0
FILTER_FRACTION = 0.1
PAIR_INSTANCES = 4
DUMMY_INSTANCES = PAIR_INSTANCES // 2

# shared diffusions of the drawn fingers, against one finger drawn alone
# The eight pair fingers are two strips, a b b a and b a a b, so every source strip
# serves two fingers and each output has three drain strips for its four fingers. Of
# the dummies' four strips on an output, one is shared with the pair. Area and
# perimeter are taken to scale alike.
PAIR_SOURCE_SHARE = 0.5
PAIR_DRAIN_SHARE = 0.75
DUMMY_SHARE = 0.75

# hand-sized latch that loads the preamplifier outputs
LATCH_PAIR_WIDTH = 4.0

# Wiring of the drawn core as extracted, every capacitor on the net counted to ground.
# The larger output is taken for both.
WIRES, WIRING_LAYOUT = wiring.read()
OUTPUT_WIRE = max(WIRES["outp"], WIRES["outn"])
TAIL_WIRE = WIRES["tail"]

# size grids (um)
BIAS_WIDTHS = [0.5 * k for k in range(1, 17)]
PAIR_FINGER_WIDTHS = [0.25 * k for k in range(4, 81)]
# Loads stay at 0.7 um or wider, near the 1 um at which they are characterised.
LOAD_WIDTHS = [round(0.7 + 0.02 * k, 2) for k in range(0, 166)]
MIM_SIDES = [round(0.05 * k, 2) for k in range(20, 201)]
FILTER_SIDES = [2.0 * k for k in range(1, 26)]


def junction(width, share=1.0):
    """Drain or source area and perimeter of one finger, 0.29 um diffusion, with its share
    of the diffusions that it has in common with its neighbours."""
    return round(share * width * 0.29, 4), round(share * (2 * width + 0.58), 4)


def pair_value(kit, key, density, vsb):
    low, high, share = kit.pair_curves(vsb)
    return low.at_density(key, density) * (1 - share) + high.at_density(key, density) * share


def pair_vgs(kit, density, vsb):
    low, high, share = kit.pair_curves(vsb)
    return low.vgs_for_density(density) * (1 - share) + high.vgs_for_density(density) * share


def bias_point(kit, bias_width):
    """Device level of the bias diode."""
    density = BIAS_CURRENT / bias_width
    vgs = kit.diode.vgs_for_density(density)
    return {"vgs": vgs, "density": density, "gm": kit.diode.at_vgs("gm", vgs) * bias_width}


def tail_current(kit, sizes, vds):
    """Structure level: tail mirrored from the bias diode, equal lengths."""
    bias = bias_point(kit, sizes["bias"])
    factor = kit.tail_density(bias["vgs"], vds) / bias["density"]
    return eq.mirror_current(BIAS_CURRENT, sizes["tail_units"] * sizes["bias"], sizes["bias"], factor)


def solve_pair(kit, sizes):
    """Pair and tail operating point, found by a bounded fixed-point loop."""
    pair_width = sizes["pair_finger"] * PAIR_INSTANCES
    vds_tail = 0.15
    for _ in range(40):
        tail = tail_current(kit, sizes, vds_tail)
        density = tail / 2 / pair_width
        vgs = pair_vgs(kit, density, vds_tail)
        updated = INPUT_COMMON_MODE - vgs
        if abs(updated - vds_tail) < 1e-5:
            break
        vds_tail = 0.5 * (vds_tail + updated)
    else:
        raise eq.ConstraintError("pair operating point did not converge")
    return {"tail": tail, "vds_tail": vds_tail, "vgs": vgs, "density": density, "width": pair_width}


def evaluate(kit, sizes):
    """Stage level: gain, poles and headroom of one sizing at one corner."""
    result = {"corner": kit.corner, "vdd": kit.vdd}

    # devices and structures
    bias = bias_point(kit, sizes["bias"])
    pair = solve_pair(kit, sizes)
    current = pair["tail"] / 2
    vsb = pair["vds_tail"]
    gm_pair = eq.transconductance(current, pair_value(kit, "gm", pair["density"], vsb) / pair["density"])
    gds_pair = pair_value(kit, "gds", pair["density"], vsb) * pair["width"]
    load_density = current / sizes["load"]
    vsg = kit.load.vgs_for_density(load_density)
    gm_load = kit.load.at_vgs("gm", vsg) * sizes["load"]
    gds_load = kit.load.at_vgs("gds", vsg) * sizes["load"]

    # stage subblocks
    gin = eq.pair_transconductance(gm_pair)
    gout = [eq.diode_load_conductance(gm_load, gds_load), gds_pair]
    rout = eq.output_resistance(gout)
    gain = eq.stage_gain(gin, rout)

    # output net
    vout = eq.output_common_mode(kit.vdd, vsg)
    latch_vgs = vout
    shared = sizes.get("shared_diffusions", True)
    drain_share = PAIR_DRAIN_SHARE if shared else 1.0
    dummy_share = DUMMY_SHARE if shared else 1.0
    source_share = PAIR_SOURCE_SHARE if shared else 1.0
    capbd = pair_value(kit, "capbd", pair["density"], vsb)
    pins = {
        "latch pair gate": kit.pair[0].at_vgs("cgg", latch_vgs) * LATCH_PAIR_WIDTH,
        "pair drain junction": drain_share * capbd * pair["width"],
        "pair gate-drain": (pair_value(kit, "cgdo", pair["density"], vsb)
                            + pair_value(kit, "cgd", pair["density"], vsb)) * pair["width"],
        "neutralisation dummy": 2 * pair_value(kit, "cgdo", pair["density"], vsb)
                                * sizes["pair_finger"] * DUMMY_INSTANCES,
        "dummy junctions": 2 * dummy_share * capbd * sizes["pair_finger"] * DUMMY_INSTANCES,
        "load gate and drain": (kit.load.at_vgs("cgg", vsg) + kit.load.at_vgs("capbd", vsg)) * sizes["load"],
        "wire": OUTPUT_WIRE,
        "load capacitor": eq.mim_capacitance(sizes["mim"], kit.mim_area, kit.mim_perimeter),
    }
    c_out = eq.net_capacitance(pins)
    dominant = eq.pole(sum(gout), c_out)

    # tail node: gate-source and source junction of both sides, and the tail drains
    tail_pins = {
        "pair gate-source": 2 * (pair_value(kit, "cgs", pair["density"], vsb)
                                 + pair_value(kit, "cgso", pair["density"], vsb)) * pair["width"],
        "pair source junction": 2 * source_share * pair_value(kit, "capbs", pair["density"], vsb) * pair["width"],
        "tail drain junction": kit.tail_at(kit.tail_capbd, bias["vgs"], pair["vds_tail"]) * sizes["bias"]
                               * sizes["tail_units"],
        "wire": TAIL_WIRE,
    }
    c_tail = eq.net_capacitance(tail_pins)

    # non-dominant poles and zeros, every one held to the ratio
    # The body stays on vss while the tail node moves, so each side feeds it gm + gmb.
    c_pair_gd = pins["pair gate-drain"]
    gmb_pair = eq.transconductance(current, pair_value(kit, "gmbs", pair["density"], vsb) / pair["density"])
    others = {
        "pair gate-drain zero": eq.pole(gm_pair, c_pair_gd),
        "tail node": eq.pole(2 * (gm_pair + gmb_pair), c_tail),
    }
    ratios = eq.pole_ratios(dominant, others)

    # bias line filter: the diode's 1/gm into the tail gates and the filter capacitor
    bias_pins = {
        "diode and tail gates": kit.diode.at_vgs("cgg", bias["vgs"]) * sizes["bias"] * (1 + sizes["tail_units"]),
        "filter capacitor": (eq.mim_capacitance(sizes["filter"], kit.mim_area, kit.mim_perimeter)
                             if sizes.get("filter") else 0.0),
    }
    bias_filter = eq.filter_corner(bias["gm"], eq.net_capacitance(bias_pins))

    # headroom
    vth_latch = kit.latch.vgs_for_density(100e-9 / LENGTHS["latch"])
    vdsat_tail = eq.weak_inversion_saturation(kit.temp)
    noise = eq.diode_pair_input_noise(kit.temp, gain, c_out, budget.GAMMA_PAIR, budget.GAMMA_LOAD)

    result.update({
        "bias_vgs": bias["vgs"], "bias_current": BIAS_CURRENT, "tail_current": pair["tail"],
        "pair_current": current, "pair_vgs": pair["vgs"], "tail_vds": pair["vds_tail"],
        "tail_vdsat": vdsat_tail, "gm_pair": gm_pair, "gds_pair": gds_pair, "gm_load": gm_load,
        "gds_load": gds_load, "load_vsg": vsg, "gain": gain, "output_common_mode": vout,
        "pair_vds": vout - pair["vds_tail"], "latch_threshold": vth_latch,
        "latch_margin": vout - vth_latch, "c_out": c_out, "pins": pins, "bandwidth": dominant,
        "gbw": gain * dominant, "other_poles": others, "pole_ratios": ratios, "noise_estimate": noise,
        "c_tail": c_tail, "tail_pins": tail_pins, "gmb_pair": gmb_pair, "bias_filter": bias_filter, "bias_pins": bias_pins,
        "filter_fraction": bias_filter / dominant,
        "input_floor": eq.input_common_mode_floor(0.0, pair["vgs"], TAIL_FLOOR),
        "power": eq.quiescent_power(kit.vdd, [pair["tail"], BIAS_CURRENT]),
        "c_pair_gd": c_pair_gd,
        "c_pair_gate": pair_value(kit, "cgg", pair["density"], vsb) * pair["width"],
    })
    return result


def check(result, floors):
    failures = []
    if result["tail_vds"] < TAIL_FLOOR:
        failures.append(f"tail at {result['tail_vds']:.3f} V, below {TAIL_FLOOR} V")
    if result["gain"] < floors["gain"]:
        failures.append(f"gain {result['gain']:.2f} below {floors['gain']:.2f}")
    if result["latch_margin"] < LATCH_MARGIN:
        failures.append(f"latch margin {result['latch_margin']:.3f} V below {LATCH_MARGIN} V")
    if result["c_out"] < floors["load"]:
        failures.append(f"output load {result['c_out'] * 1e15:.1f} fF below the floor")
    if result["bandwidth"] < floors["bandwidth"]:
        failures.append(f"bandwidth {result['bandwidth'] / 1e6:.1f} MHz below the floor")
    for name in result["other_poles"]:
        ratio = result["pole_ratios"][name]
        if ratio < POLE_RATIO:
            failures.append(f"{name} only {ratio:.1f} times the dominant pole")
    if result["filter_fraction"] > FILTER_FRACTION:
        failures.append(f"bias filter corner at {result['filter_fraction']:.2f} of the dominant pole, "
                        f"above {FILTER_FRACTION}")
    if result["noise_estimate"] > floors["noise"]:
        failures.append(f"noise estimate {result['noise_estimate'] * 1e6:.0f} uV above "
                        f"{floors['noise'] * 1e6:.0f} uV")
    return failures


def size_stage(kits, floors, sizes):
    """Pair, load, load capacitor and bias filter for one tail unit count, or None."""
    slow, typical = kits["ss_cold"], kits["tt"]
    held = (slow, typical)

    # pair: narrowest that leaves the tail its headroom at ss_cold
    for width in PAIR_FINGER_WIDTHS:
        sizes["pair_finger"] = width
        if solve_pair(slow, sizes)["vds_tail"] >= TAIL_FLOOR + 0.01:
            break
    else:
        return None

    # load: widest that still meets the gain floor at tt and ss_cold
    target = floors["gain"] * GAIN_MARGIN
    chosen = None
    for width in LOAD_WIDTHS:
        sizes["load"] = width
        if min(evaluate(kit, sizes)["gain"] for kit in held) >= target:
            chosen = width
    if chosen is None:
        return None
    sizes["load"] = chosen

    # load capacitor: smallest square that meets the load floor and holds the tail pole
    for side in MIM_SIDES:
        sizes["mim"] = side
        results = [evaluate(kit, sizes) for kit in held]
        if (results[1]["c_out"] >= floors["load"]
                and min(result["pole_ratios"]["tail node"] for result in results) >= POLE_RATIO):
            break
    else:
        return None
    if min(result["bandwidth"] for result in results) < floors["bandwidth"]:
        return None

    # bias filter: smallest square that puts the corner below its share of the dominant pole
    for side in FILTER_SIDES:
        sizes["filter"] = side
        if max(evaluate(kit, sizes)["filter_fraction"] for kit in kits.values()) <= FILTER_FRACTION:
            break
    else:
        return None
    if any(check(evaluate(kit, sizes), floors) for kit in held):
        return None
    return sizes


def size(kits, floors, log=print):
    """Choose the tail unit count and the bias, pair, load and capacitor sizes on their grids."""
    slow = kits["ss_cold"]

    # bias diode: one tail unit keeps its current at the tail floor
    bias = None
    for width in BIAS_WIDTHS:
        kept = tail_current(slow, {"bias": width, "tail_units": 1}, TAIL_FLOOR) / BIAS_CURRENT
        if kept >= TAIL_KEEP:
            bias = width
            break
    if bias is None:
        raise eq.ConstraintError("no bias width keeps the tail current at the tail floor")
    log(f"  bias diode w = {bias} um, tail keeps {kept * 100:.0f}% at {TAIL_FLOOR} V, ss_cold")

    # tail: fewest units, so the least pair current and gate charge, with a working stage
    # The pair runs at the density that the headroom sets, so its width and gate charge
    # follow the current.
    for units in TAIL_UNIT_COUNTS:
        sizes = size_stage(kits, floors, {"bias": bias, "tail_units": units, "mim": MIM_SIDES[0],
                                          "filter": None})
        if sizes:
            break
        log(f"  {units} tail units: no pair, load and capacitor meet every floor")
    else:
        raise eq.ConstraintError("no tail unit count gives a working stage")
    log(f"  tail {units} units, pair w = {PAIR_INSTANCES} x {sizes['pair_finger']} um a side, "
        f"tail at {solve_pair(slow, sizes)['vds_tail']:.3f} V, ss_cold")
    log(f"  load w = {sizes['load']} um, gain at least {floors['gain'] * GAIN_MARGIN:.2f} at tt and ss_cold")
    log(f"  load capacitor {sizes['mim']} x {sizes['mim']} um, bias filter {sizes['filter']} x {sizes['filter']} um")
    return sizes


def netlist_sizes(sizes):
    """Devices as they are written in circuit/preamp.spice and circuit/bias.spice."""
    return {
        "bias": {"w": sizes["bias"], "l": LENGTHS["mirror"], "count": 1},
        "tail": {"w": sizes["bias"], "l": LENGTHS["mirror"], "count": sizes["tail_units"]},
        "pair": {"w": sizes["pair_finger"], "l": LENGTHS["pair"], "count": PAIR_INSTANCES},
        "dummy": {"w": sizes["pair_finger"], "l": LENGTHS["pair"], "count": DUMMY_INSTANCES},
        "load": {"w": sizes["load"], "l": LENGTHS["load"], "count": 1},
        "capacitor": {"w": sizes["mim"], "l": sizes["mim"], "count": 1},
        "filter": {"w": sizes["filter"], "l": sizes["filter"], "count": 1},
    }


def report_sizes(sizes, log=print):
    log("sizes (um)")
    log(f"  {'device':10s} {'w':>6s} {'l':>5s} {'count':>6s}")
    for name, device in netlist_sizes(sizes).items():
        log(f"  {name:10s} {device['w']:6.2f} {device['l']:5.2f} {device['count']:6d}")

    # structure constraints
    devices = netlist_sizes(sizes)
    eq.check_equal_lengths([devices["bias"], devices["tail"]])
    eq.check_symmetric(devices["pair"], devices["dummy"])
    log("  bias and tail share one length, pair and dummy fingers share one geometry")


def report_prediction(result, log=print):
    corner = result["corner"]
    log(f"prediction at {corner} ({result['vdd']} V)")
    log(f"  tail_current_ua = {result['tail_current'] * 1e6:.3f}")
    log(f"  pair_current_ua = {result['pair_current'] * 1e6:.3f}")
    log(f"  bias_vgs_v = {result['bias_vgs']:.3f}")
    log(f"  pair_vgs_v = {result['pair_vgs']:.3f}")
    log(f"  tail_vds_v = {result['tail_vds']:.3f} (floor {TAIL_FLOOR}, about {result['tail_vdsat']:.3f} for saturation)")
    log(f"  pair_vds_v = {result['pair_vds']:.3f}")
    log(f"  gm_pair_us = {result['gm_pair'] * 1e6:.2f}")
    log(f"  gmb_pair_us = {result['gmb_pair'] * 1e6:.2f}")
    log(f"  gm_load_us = {result['gm_load'] * 1e6:.2f}")
    log(f"  gds_pair_us = {result['gds_pair'] * 1e6:.3f}")
    log(f"  gds_load_us = {result['gds_load'] * 1e6:.3f}")
    log(f"  gain = {result['gain']:.2f}")
    log(f"  output_common_mode_v = {result['output_common_mode']:.3f}")
    log(f"  latch_threshold_v = {result['latch_threshold']:.3f}")
    log(f"  latch_margin_v = {result['latch_margin']:.3f}")
    log(f"  input_common_mode_floor_v = {result['input_floor']:.3f}")
    log(f"  output_load_ff = {result['c_out'] * 1e15:.1f}")
    for name, value in result["pins"].items():
        log(f"    {name:22s} {value * 1e15:6.2f} fF")
    log(f"  bandwidth_mhz = {result['bandwidth'] / 1e6:.1f}")
    log(f"  gain_bandwidth_mhz = {result['gbw'] / 1e6:.1f}")
    for name, frequency in result["other_poles"].items():
        log(f"    {name:30s} {frequency / 1e6:9.1f} MHz, {result['pole_ratios'][name]:7.1f} x dominant")
    log(f"  tail_node_ff = {result['c_tail'] * 1e15:.1f}")
    for name, value in result["tail_pins"].items():
        log(f"    {name:22s} {value * 1e15:6.2f} fF")
    log(f"  tail_pole_identity = {eq.tail_pole_ratio(result['gain'], result['c_out'], result['c_tail']):.1f} "
        f"(2 A C_out / C_tail, without gmb)")
    log(f"  bias_filter_corner_mhz = {result['bias_filter'] / 1e6:.2f}, "
        f"{result['filter_fraction']:.3f} of the dominant pole (at most {FILTER_FRACTION})")
    for name, value in result["bias_pins"].items():
        log(f"    {name:22s} {value * 1e15:6.1f} fF")
    log(f"  thermal_noise_estimate_uv = {result['noise_estimate'] * 1e6:.0f}")
    log(f"  pair_gate_ff = {result['c_pair_gate'] * 1e15:.1f}, pair_gate_drain_ff = {result['c_pair_gd'] * 1e15:.2f}")
    log(f"  power_uw = {result['power'] * 1e6:.2f}")
