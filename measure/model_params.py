"""Model parameters from the block runs."""

import math
import re

import numpy as np

BITS = 10
SPLIT_BIT = 6
COMMON_MODE = 0.6
SOURCE_OHM = 2000.0
FIT_SPAN = 1.2
OFFSET_SEARCH_MV = 40

# Sampler deck levels, in its order
RON_LEVELS = {"ron_0v0": 0.0, "ron_0v2": 0.2, "ron_0v4": 0.4, "ron_0v6": 0.6,
              "ron_0v8": 0.8, "ron_1v0": 1.0, "ron_1v2": 1.2}
PEDESTAL_LEVELS = {"pedestal_0v0_mv": 0.0, "pedestal_0v3_mv": 0.3, "pedestal_0v6_mv": 0.6,
                   "pedestal_0v9_mv": 0.9, "pedestal_1v2_mv": 1.2}

# Top-plate wiring of sar_core and the comparator input beyond the array, used where
# only the arrays are simulated (model_dnl). It sets the gain, not the DNL.
PARASITIC_ESTIMATE_FF = 60.0
LSB_WIRING_FF = 2.6

# Charge step into the vcm bus in the front deck, and its windows
BUS_STEP_FC = 1000.0
BUS_STEP_START_NS = 100.0
BUS_STEPPED_NS = 255.0
BUS_LATE_NS = 1045.0

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Figures printed as 'name = number', the last of each name.

    A deck's measures print lines of the same form, some of them in loops, so a name
    may come more than once. A value that is not a finite number is left out, and the
    figure then counts as missing.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            found.pop(match[1], None)
            continue
        if math.isfinite(value):
            found[match[1]] = value
        else:
            found.pop(match[1], None)
    return found


def need(figures, name, source):
    if name not in figures:
        raise ValueError(f"{source}: no {name}")
    return figures[name]


def weights(figures, source="weights run"):
    """Charge of each bit into each top plate (fC) and each array's capacitance (fF)."""
    result = {}
    for side in "pn":
        for bit in range(BITS):
            value = need(figures, f"weight_{side}{bit}", source)
            if value <= 0:
                raise ValueError(f"{source}: weight_{side}{bit} = {value} is not positive")
            result[f"weight_{side}{bit}"] = value
        array = need(figures, f"array_{side}", source)
        if array <= 0:
            raise ValueError(f"{source}: array_{side} = {array} is not positive")
        result[f"array_{side}"] = array
    return result


def estimated_capacitance(weight_figures):
    """Joined and LSB capacitance from the arrays alone, with the parasitic estimate."""
    result = {}
    for side in "pn":
        array = weight_figures[f"array_{side}"]
        result[f"c_total_{side}"] = array + PARASITIC_ESTIMATE_FF
        result[f"c_lsb_{side}"] = array * 2 ** SPLIT_BIT / 2 ** BITS + LSB_WIRING_FF
    return result


def front(figures, source="front run"):
    """Capacitances and the nonlinear charge table of each side.

    Each sampled node's charge, with the LSB group off, is fitted by a line in its own
    top-plate voltage over +-1.2 V. What is left, taken as zero at 0 V, is the
    nonlinear charge against differential input. The LSB group is the difference of
    the local slopes at 0 V with the group joined and with it off.
    """
    levels = []
    index = 0
    while f"level{index}" in figures:
        levels.append(figures[f"level{index}"])
        index += 1
    if len(levels) < 5:
        raise ValueError(f"{source}: fewer than 5 levels")
    levels = np.array(levels)
    if np.any(np.diff(levels) <= 0):
        raise ValueError(f"{source}: the levels do not rise")
    zero = int(np.argmin(np.abs(levels)))
    if abs(levels[zero]) > 1e-9 or zero == 0 or zero == len(levels) - 1:
        raise ValueError(f"{source}: no inner level at 0 V")

    result = {"charge_points": len(levels)}
    for index, level in enumerate(levels):
        result[f"charge_vd{index}"] = float(level)
    inside = np.abs(levels) <= FIT_SPAN + 1e-9
    for side, sign in (("p", 1.0), ("n", -1.0)):
        charge = np.array([need(figures, f"held_{side}{index}", source) for index in range(len(levels))])
        top = sign * levels / 2
        slope, _ = np.polyfit(top[inside], charge[inside], 1)
        if slope <= 0:
            raise ValueError(f"{source}: side {side} has no positive capacitance")
        residue = charge - slope * top
        residue -= residue[zero]
        for index, value in enumerate(residue):
            result[f"charge_{side}{index}"] = float(value)

        local_held = (charge[zero + 1] - charge[zero - 1]) / (top[zero + 1] - top[zero - 1])
        low = need(figures, f"joined_low_{side}", source)
        high = need(figures, f"joined_high_{side}", source)
        local_joined = (high - low) / (sign * 0.1)
        lsb = local_joined - local_held
        if not 0 < lsb < slope:
            raise ValueError(f"{source}: side {side} gives an LSB capacitance of {lsb:.1f} fF")
        result[f"c_total_{side}"] = float(slope + lsb)
        result[f"c_lsb_{side}"] = float(lsb)
    return result


def sampler(figures, load_ff, source="sampler run"):
    """Ron against input, and the pedestal as charge on the load of the sampler deck."""
    result = {"ron_points": len(RON_LEVELS), "pedestal_points": len(PEDESTAL_LEVELS)}
    for index, (name, level) in enumerate(sorted(RON_LEVELS.items(), key=lambda item: item[1])):
        value = need(figures, name, source)
        if not 0 < value < 1e5:
            raise ValueError(f"{source}: {name} = {value} ohm")
        result[f"ron_v{index}"] = level
        result[f"ron_ohm{index}"] = value
    for index, (name, level) in enumerate(sorted(PEDESTAL_LEVELS.items(), key=lambda item: item[1])):
        result[f"pedestal_v{index}"] = level
        result[f"pedestal_fc{index}"] = need(figures, name, source) * 1e-3 * load_ff
    return result


def noise(figures, source="noise run"):
    """Preamplifier and referred latch noise, both .noise estimates."""
    preamp = need(figures, "input_noise_uv", source)
    latch = need(figures, "latch_noise_referred_uv", source)
    if preamp < 0 or latch < 0:
        raise ValueError(f"{source}: negative noise")
    return {"preamp_noise_uv": preamp, "latch_noise_uv": latch}


def offset(figures, source="offset run"):
    """Comparator offset at the top plates, and whether a trial was left undecided.

    The deck prints 1000 mV when its search ends on a bound or when a trial gives no
    clean decision within 20 ns. A trial that slow sits within a few microvolts of the
    threshold, so the model takes the top plates of the last trial in that case. A
    search that ends on a bound still fails.
    """
    value = need(figures, "offset_mv", source)
    if abs(value) < 1000:
        return {"offset_mv": value, "offset_undecided": 0}
    last = need(figures, "offset_input_mv", source)
    if abs(last) >= OFFSET_SEARCH_MV - 0.1:
        raise ValueError(f"{source}: the offset search ended on its bound at {last} mV")
    top_p = need(figures, "top_p", source)
    top_n = need(figures, "top_n", source)
    return {"offset_mv": (top_p - top_n) * 1e3, "offset_undecided": 1}


def bus(figures, source="front run"):
    """Level, capacitance and divider resistance of the vcm bus, and VREF.

    The step's charge, less what the divider took back during it, over the rise
    gives the capacitance. The return from the step to the divider level over the
    late window gives the time constant, and with the capacitance the divider's
    Thevenin resistance. One pass of the correction is enough, because the divider
    takes back well under 1% of the step.
    """
    level = need(figures, "bus_level_v", source)
    stepped = need(figures, "bus_stepped_v", source)
    late = need(figures, "bus_late_v", source)
    area = need(figures, "bus_area_vs", source)
    vref = need(figures, "vref_v", source)
    if not 0 < level < vref:
        raise ValueError(f"{source}: the vcm bus sits at {level} V, outside 0 to VREF ({vref} V)")
    rise = stepped - level
    if rise <= 0:
        raise ValueError(f"{source}: the vcm bus did not rise with the charge step ({rise * 1e3:.3f} mV)")
    if not 0 < late - level < rise:
        raise ValueError(f"{source}: the vcm bus does not relax towards the divider level after the step")

    capacitance = BUS_STEP_FC / rise
    tau_ns = (BUS_LATE_NS - BUS_STEPPED_NS) / math.log(rise / (late - level))
    excess = area * 1e9 - level * (BUS_STEPPED_NS - BUS_STEP_START_NS)
    for _ in range(2):
        resistance_mohm = tau_ns / capacitance
        capacitance = (BUS_STEP_FC - excess / resistance_mohm) / rise
    return {"vref_v": vref, "bus_divider_v": level, "bus_capacitance_ff": capacitance,
            "bus_divider_mohm": tau_ns / capacitance}


def corner(runs):
    """Parameters of a corner from its weights, front, sampler and offset runs, and its noise run if any."""
    found = weights(runs["model_weights"])
    cp = need(runs["sampler"], "cp_ff", "sampler run")
    parameters = {name: value for name, value in found.items() if name.startswith("weight")}
    parameters.update(front(runs["model_front"]))
    parameters.update(bus(runs["model_front"]))
    parameters.update(sampler(runs["sampler"], found["array_p"] + cp))
    if "noise" in runs:
        parameters.update(noise(runs["noise"]))
    parameters["offset_mv"] = offset(runs["offset"])["offset_mv"]
    parameters["source_ohm"] = SOURCE_OHM
    parameters["common_mode_v"] = COMMON_MODE
    return parameters


def write(path, parameters, comments=()):
    """The model's parameter file, one 'name = value' a line."""
    lines = [f"# {text}" for text in comments]
    for name, value in parameters.items():
        if isinstance(value, int):
            lines.append(f"{name} = {value}")
        else:
            lines.append(f"{name} = {value:.9g}")
    path.write_text("\n".join(lines) + "\n")
