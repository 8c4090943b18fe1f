# preamplifier and bias sizing
import math

from . import budget, equations as eq
from .kit import LENGTHS

INPUT_COMMON_MODE = 0.6
BIAS_CURRENT = 1e-6
TAIL_INSTANCES = 10
TAIL_FLOOR = 0.1
TAIL_KEEP = 0.8
LATCH_MARGIN = 0.1
GAIN_MARGIN = 1.1
POLE_RATIO = 10.0
PAIR_INSTANCES = 4
DUMMY_INSTANCES = PAIR_INSTANCES // 2

# hand-sized latch and wiring that load the preamplifier outputs
LATCH_PAIR_WIDTH = 4.0
OUTPUT_WIRE = 3e-15
TAIL_WIRE = 1e-15

# size grids (um)
BIAS_WIDTHS = [0.5 * k for k in range(1, 17)]
PAIR_FINGER_WIDTHS = [0.5 * k for k in range(2, 41)]
LOAD_WIDTHS = [round(0.42 + 0.02 * k, 2) for k in range(0, 180)]
MIM_SIDES = [0.5 * k for k in range(2, 21)]


def junction(width):
    """Single-finger drain or source area and perimeter, 0.29 um diffusion."""
    return round(width * 0.29, 4), round(2 * width + 0.58, 4)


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


def tail_current(kit, bias_width, vds):
    """Structure level: tail mirrored from the bias diode, equal lengths."""
    bias = bias_point(kit, bias_width)
    factor = kit.tail_density(bias["vgs"], vds) / bias["density"]
    return eq.mirror_current(BIAS_CURRENT, TAIL_INSTANCES * bias_width, bias_width, factor)


def solve_pair(kit, sizes):
    """Pair and tail operating point, found by a bounded fixed-point loop."""
    pair_width = sizes["pair_finger"] * PAIR_INSTANCES
    vds_tail = 0.15
    for _ in range(40):
        tail = tail_current(kit, sizes["bias"], vds_tail)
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
    pins = {
        "latch pair gate": kit.pair[0].at_vgs("cgg", latch_vgs) * LATCH_PAIR_WIDTH,
        "pair drain junction": pair_value(kit, "capbd", pair["density"], vsb) * pair["width"],
        "pair gate-drain": (pair_value(kit, "cgdo", pair["density"], vsb)
                            + pair_value(kit, "cgd", pair["density"], vsb)) * pair["width"],
        "neutralisation dummy": 2 * pair_value(kit, "cgdo", pair["density"], vsb)
                                * sizes["pair_finger"] * DUMMY_INSTANCES,
        "dummy junctions": 2 * pair_value(kit, "capbd", pair["density"], vsb) / PAIR_INSTANCES
                           * pair["width"] * DUMMY_INSTANCES,
        "load gate and drain": (kit.load.at_vgs("cgg", vsg) + kit.load.at_vgs("capbd", vsg)) * sizes["load"],
        "wire": OUTPUT_WIRE,
        "load capacitor": eq.mim_capacitance(sizes["mim"], kit.mim_area, kit.mim_perimeter),
    }
    c_out = eq.net_capacitance(pins)
    dominant = eq.pole(sum(gout), c_out)

    # non-dominant poles and zeros
    c_pair_gd = pins["pair gate-drain"]
    c_tail = (2 * pair_value(kit, "cgg", pair["density"], vsb) * pair["width"]
              + 2 * pair_value(kit, "capbd", pair["density"], vsb) * pair["width"]
              + kit.tail_at(kit.tail_capbd, bias["vgs"], pair["vds_tail"]) * sizes["bias"] * TAIL_INSTANCES
              + TAIL_WIRE)
    # The tail and bias nodes see no differential signal, so they are shown and not held to the ratio.
    others = {
        "pair gate-drain zero": eq.pole(gm_pair, c_pair_gd),
    }
    common_mode = {
        "tail node, common mode only": eq.pole(2 * gm_pair, c_tail),
        "bias gate node, bias only": eq.pole(bias["gm"], kit.diode.at_vgs("cgg", bias["vgs"]) * sizes["bias"]
                                             * (1 + TAIL_INSTANCES)),
    }
    ratios = eq.pole_ratios(dominant, others)
    ratios.update(eq.pole_ratios(dominant, common_mode))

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
        "gbw": gain * dominant, "other_poles": others, "common_mode_poles": common_mode, "pole_ratios": ratios, "noise_estimate": noise,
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
    return failures


def size(kits, floors, log=print):
    """Choose bias, pair, load and load capacitor widths on their grids."""
    slow, typical = kits["ss_cold"], kits["tt"]
    sizes = {"bias": None, "pair_finger": None, "load": None, "mim": MIM_SIDES[0]}

    # bias diode: tail keeps its current at the tail floor
    for width in BIAS_WIDTHS:
        kept = tail_current(slow, width, TAIL_FLOOR) / (BIAS_CURRENT * TAIL_INSTANCES)
        if kept >= TAIL_KEEP:
            sizes["bias"] = width
            break
    if sizes["bias"] is None:
        raise eq.ConstraintError("no bias width keeps the tail current at the tail floor")
    log(f"  bias diode w = {sizes['bias']} um, tail keeps {kept * 100:.0f}% at {TAIL_FLOOR} V, ss_cold")

    # pair: narrowest that leaves the tail its headroom at ss_cold
    for width in PAIR_FINGER_WIDTHS:
        sizes["pair_finger"] = width
        if solve_pair(slow, sizes)["vds_tail"] >= TAIL_FLOOR + 0.01:
            break
    else:
        raise eq.ConstraintError("no pair width leaves the tail above its floor")
    log(f"  pair w = {PAIR_INSTANCES} x {sizes['pair_finger']} um a side, "
        f"tail at {solve_pair(slow, sizes)['vds_tail']:.3f} V, ss_cold")

    # load: widest that still meets the gain floor at tt and ss_cold
    target = floors["gain"] * GAIN_MARGIN
    chosen = None
    for width in LOAD_WIDTHS:
        sizes["load"] = width
        gains = [evaluate(kit, sizes)["gain"] for kit in (slow, typical)]
        if min(gains) >= target:
            chosen = width
    if chosen is None:
        raise eq.ConstraintError("no load width meets the gain floor")
    sizes["load"] = chosen
    log(f"  load w = {chosen} um, gain at least {target:.2f} at tt and ss_cold")

    # load capacitor: smallest square that meets the load floor at tt
    for side in MIM_SIDES:
        sizes["mim"] = side
        if evaluate(typical, sizes)["c_out"] >= floors["load"]:
            break
    else:
        raise eq.ConstraintError("no load capacitor meets the load floor")
    log(f"  load capacitor {side} x {side} um")
    return sizes


def netlist_sizes(sizes):
    """Devices as they are written in circuit/preamp.spice and circuit/bias.spice."""
    return {
        "bias": {"w": sizes["bias"], "l": LENGTHS["mirror"], "count": 1},
        "tail": {"w": sizes["bias"], "l": LENGTHS["mirror"], "count": TAIL_INSTANCES},
        "pair": {"w": sizes["pair_finger"], "l": LENGTHS["pair"], "count": PAIR_INSTANCES},
        "dummy": {"w": sizes["pair_finger"], "l": LENGTHS["pair"], "count": DUMMY_INSTANCES},
        "load": {"w": sizes["load"], "l": LENGTHS["load"], "count": 1},
        "capacitor": {"w": sizes["mim"], "l": sizes["mim"], "count": 1},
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
    for name, frequency in {**result["other_poles"], **result["common_mode_poles"]}.items():
        log(f"    {name:30s} {frequency / 1e6:9.1f} MHz, {result['pole_ratios'][name]:7.1f} x dominant")
    log(f"  thermal_noise_estimate_uv = {result['noise_estimate'] * 1e6:.0f}")
    log(f"  pair_gate_ff = {result['c_pair_gate'] * 1e15:.1f}, pair_gate_drain_ff = {result['c_pair_gd'] * 1e15:.2f}")
    log(f"  power_uw = {result['power'] * 1e6:.2f}")
