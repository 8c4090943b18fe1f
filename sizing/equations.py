# hierarchical design equations
#
# Levels and numbering follow "A Hierarchical Performance Equation Library for
# Basic Op-Amp Design" (Table II of Sec. III for the levels) and the blocks of
# "A Functional Block Decomposition Method for Automatic Op-Amp Design".
import math

BOLTZMANN = 1.380649e-23


class ConstraintError(ValueError):
    pass


# devices (library Sec. VI and IX-A, decomposition Sec. 3)

def width_for_current(current, density):
    """Width that carries current at a characterised density (A per um)."""
    if current <= 0 or density <= 0:
        raise ValueError("current and density must be positive")
    return current / density


def transconductance(current, gm_over_id):
    return current * gm_over_id


def saturation_voltage(vgs, vth, diode=False):
    """Least drain-source voltage in saturation, library eq. (17)."""
    return vgs if diode else vgs - vth


def weak_inversion_saturation(temp_celsius):
    """About four thermal voltages, where eq. (17) gives nothing useful below threshold."""
    return 4 * BOLTZMANN * (temp_celsius + 273.15) / 1.602176634e-19


def net_capacitance(pins):
    """Sum of the pin capacitances on a net, library eq. (18)."""
    return sum(pins.values())


def mim_capacitance(side, area_density, perimeter_density):
    return area_density * side * side + perimeter_density * 4 * side


# structures (library Sec. VII-A and VII-B, decomposition Sec. 4.2 to 4.4)

def check_equal_lengths(devices):
    """Gate-connected devices of a bias share one length, library eq. (9)."""
    lengths = {round(device["l"], 6) for device in devices}
    if len(lengths) != 1:
        raise ConstraintError(f"gate-connected bias devices have lengths {sorted(lengths)}")


def check_symmetric(first, second):
    """Pair and load halves share width and length, library eqs. (10) and (11)."""
    if round(first["w"], 6) != round(second["w"], 6) or round(first["l"], 6) != round(second["l"], 6):
        raise ConstraintError("asymmetric geometry in a pair or load")


def mirror_current(input_current, output_width, input_width, drain_factor=1.0):
    """Output of a current mirror with equal lengths, scaled by the drain-voltage factor."""
    return input_current * output_width / input_width * drain_factor


# stage subblocks (library Sec. IX-B)

def pair_transconductance(gm_pair_device):
    """Transconductance of a differential pair, library eq. (19)."""
    return gm_pair_device


def diode_load_conductance(gm_load, gds_load):
    """One-transistor diode load seen from the output."""
    return gm_load + gds_load


# stage (library Sec. IX-C and X-B)

def output_resistance(conductances):
    """Library eq. (24)."""
    return 1.0 / sum(conductances)


def stage_gain(gin, rout):
    """Library eq. (25)."""
    return gin * rout


def pole(conductance, capacitance):
    """Pole of a node, the form of library eqs. (26) and (29)."""
    return conductance / (2 * math.pi * capacitance)


def pole_ratios(dominant, others):
    """Each non-dominant pole or zero over the dominant pole, library eq. (47)."""
    return {name: frequency / dominant for name, frequency in others.items()}


def input_common_mode_floor(vss, vgs_pair, vdsat_tail):
    """Lowest input common mode that keeps the tail saturated, library eq. (35)."""
    return vss + vgs_pair + vdsat_tail


def output_common_mode(vdd, vsg_load):
    return vdd - vsg_load


def quiescent_power(vdd, currents):
    """Library eq. (33)."""
    return vdd * sum(abs(current) for current in currents)


def diode_pair_input_noise(temp_celsius, gain, capacitance, gamma_pair, gamma_load):
    """Input-referred rms noise of a diode-loaded pair with one pole at each output.

    Each output integrates kT (gamma_pair A + gamma_load) / C, both outputs add, and
    the sum is divided by A^2.
    """
    kt = BOLTZMANN * (temp_celsius + 273.15)
    return math.sqrt(2 * kt * (gamma_pair * gain + gamma_load) / (gain * gain * capacitance))


def capacitance_for_noise(temp_celsius, gain, noise_rms, gamma_pair, gamma_load):
    """Least load on each output for an input-referred noise of noise_rms."""
    kt = BOLTZMANN * (temp_celsius + 273.15)
    return 2 * kt * (gamma_pair * gain + gamma_load) / (gain * gain * noise_rms * noise_rms)


def settling_constants(step, error):
    return math.log(step / error)


def filter_corner(conductance, capacitance):
    """Corner of a first-order RC low-pass, the node form of eq. (26) applied to a bias line."""
    return pole(conductance, capacitance)


def tail_pole_ratio(gain, c_out, c_tail):
    """Tail pole over the dominant pole of a diode-loaded pair, about 2 A C_out / C_tail.

    The tail node is driven by both pair sources (2 gm) and the output by one diode
    (gm / A), so their ratio is 2 A times the inverse capacitance ratio.
    """
    return 2 * gain * c_out / c_tail


# front end (sampled array, top plate and comparator input)

def bisect(function, low, high, steps=60):
    """Root of a function that changes sign once between low and high, bounded by a step count."""
    low_value = function(low)
    if low_value * function(high) > 0:
        raise ConstraintError("no sign change in the search interval")
    for _ in range(steps):
        middle = 0.5 * (low + high)
        value = function(middle)
        if (value > 0) == (low_value > 0):
            low, low_value = middle, value
        else:
            high = middle
    return 0.5 * (low + high)


def code_span(sampled_units, parasitic, unit):
    """Codes spanned by the full scale: the sampled capacitance over one unit.

    The DAC step is 2 VREF Cu / Ctot and the sampled signal Cs / Ctot, so Ctot cancels
    and a full scale of 2 VREF spans Cs / Cu codes.
    """
    return sampled_units + parasitic / unit


def offset_span(span, offset, full_scale):
    """Codes that the full scale needs once an input offset moves it off centre."""
    return span * (1 + 2 * abs(offset) / full_scale)


def top_plate_referral(total_units, sampled_units, top_parasitic, lsb_parasitic, unit):
    """Factor that refers a top-plate error to the input, Ctot / Cs."""
    sampled = sampled_units * unit + top_parasitic
    return (total_units * unit + top_parasitic + lsb_parasitic) / sampled


def sndr_db(signal_rms, errors):
    return 20 * math.log10(signal_rms / math.sqrt(sum(error * error for error in errors)))
