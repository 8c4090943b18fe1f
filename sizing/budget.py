# error budget
import math

from . import equations

BITS = 10
FULL_SCALE = 2.4
SIGNAL_DBFS = -1.0
SNDR_TARGET_DB = 59.0
SNDR_FLOOR_DB = 56.0
HOT_CELSIUS = 70.0

# differential rms errors in volts, grouped as quantisation, noise, DNL and settling
# The last field says where a line arises. A top-plate line is referred to the input
# by Ctot / Cs at each corner.
LINES = [
    ("quantisation", "quantisation", None, "input"),
    ("noise", "kT/C, both arrays", 0.06e-3, "input"),
    ("noise", "preamplifier noise", 0.25e-3, "top plate"),
    ("noise", "latch noise over preamplifier gain", 0.15e-3, "top plate"),
    ("noise", "tracking distortion at 240 kHz", 0.25e-3, "input"),
    ("noise", "sampler pedestal", 0.10e-3, "input"),
    ("dnl", "DAC mismatch", 0.15e-3, "top plate"),
    ("dnl", "comparator input charge, static INL", 0.15e-3, "input"),
    ("settling", "settling of DAC and preamplifier", 0.15e-3, "top plate"),
    ("settling", "kickback and reference ripple", 0.10e-3, "top plate"),
]

# preamplifier noise model
GAMMA_PAIR = 0.7
GAMMA_LOAD = 1.0
# Own latch noise is an assumption here, to be replaced by the .noise estimate of bench/noise.spice.
LATCH_NOISE = 0.45e-3
GAIN_FLOOR = 3.0

# settling window and largest residue step at the preamplifier output
SETTLING_WINDOW = 80e-9
SETTLING_STEP = 0.3


def lsb():
    return FULL_SCALE / 2 ** BITS


def quantisation_noise():
    return lsb() / math.sqrt(12)


def signal_rms():
    return FULL_SCALE / 2 * 10 ** (SIGNAL_DBFS / 20) / math.sqrt(2)


def allowed_error(sndr_db):
    """Rms error beside quantisation that still gives sndr_db."""
    total = signal_rms() / 10 ** (sndr_db / 20)
    return math.sqrt(total ** 2 - quantisation_noise() ** 2)


def rss(values):
    return math.sqrt(sum(value * value for value in values))


def error_budget():
    lines = []
    for group, name, value, _ in LINES:
        lines.append((group, name, quantisation_noise() if value is None else value))
    others = rss([value for group, name, value in lines if group != "quantisation"])
    groups = {}
    for group, name, value in lines:
        groups.setdefault(group, []).append(value)
    return {
        "lines": lines,
        "groups": {group: rss(values) for group, values in groups.items()},
        "others": others,
        "allowed_target": allowed_error(SNDR_TARGET_DB),
        "allowed_floor": allowed_error(SNDR_FLOOR_DB),
    }


def line(name):
    for group, entry, value, _ in LINES:
        if entry == name:
            return value
    raise KeyError(name)


def stage_floors():
    """Noise, gain, load and bandwidth floors that the preamplifier must meet."""
    noise = line("preamplifier noise")
    gain = max(GAIN_FLOOR, LATCH_NOISE / line("latch noise over preamplifier gain"))
    load = equations.capacitance_for_noise(HOT_CELSIUS, gain, noise, GAMMA_PAIR, GAMMA_LOAD)
    constants = equations.settling_constants(SETTLING_STEP, line("settling of DAC and preamplifier"))
    bandwidth = constants / (2 * math.pi * SETTLING_WINDOW)
    return {"noise": noise, "gain": gain, "load": load, "settling_constants": constants,
            "bandwidth": bandwidth}


def report(log=print):
    budget = error_budget()
    log("error budget (mV rms, differential, 1024 codes over +-1.2 V)")
    for group, name, value in budget["lines"]:
        log(f"  {group:12s} {name:38s} {value * 1e3:6.3f}")
    for group, value in budget["groups"].items():
        log(f"  group {group:28s} {value * 1e3:6.3f}")
    log(f"  all but quantisation {budget['others'] * 1e3:.3f}, allowed {budget['allowed_target'] * 1e3:.3f} "
        f"at {SNDR_TARGET_DB:.0f} dB and {budget['allowed_floor'] * 1e3:.3f} at {SNDR_FLOOR_DB:.0f} dB")
    if budget["others"] > budget["allowed_target"]:
        raise equations.ConstraintError("error budget exceeds the stretch target")
    floors = stage_floors()
    log("preamplifier floors")
    log(f"  noise_floor_mv = {floors['noise'] * 1e3:.3f}")
    log(f"  gain_floor = {floors['gain']:.2f}")
    log(f"  load_floor_ff = {floors['load'] * 1e15:.1f}")
    log(f"  bandwidth_floor_mhz = {floors['bandwidth'] / 1e6:.1f} ({floors['settling_constants']:.1f} time constants)")
    return floors
