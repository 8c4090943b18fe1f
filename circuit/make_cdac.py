#!/usr/bin/env python3
"""cdac netlist writer"""

import argparse
import pathlib
import sys

BITS = 10
UNIT_UM = 2.0

# array floorplan
# The units sit in 32 columns of 32 inside a ring of dummy units, whose plates are
# both on vss, so that every switched unit has the same neighbours.
COLUMNS = 32
ROWS = 32
RING = 1

# Bits below SPLIT_BIT and the dummy share the top plate node top_lsb, which a
# split switch can keep off the input while tracking. Tie top_lsb to top for a
# plain array. The split group fills whole columns. Its size is set by the
# sizing program, which covers the top-plate parasitic and the comparator offset.
SPLIT_BIT = 6

# Size the bit 9 PMOS, then halve it per bit down to the bin minimum.
# The PMOS body is on vref, because an n-well on vdd would raise its threshold.
# The NMOS is long and narrow, so that its falling edge is never faster than the
# PMOS rising edge from VREF. A faster fall pulls the top plate below vss while
# the drivers that hold the other bits at VREF give way. One 1 um NMOS pulls
# down at most 3.16 times as fast as a 0.15 um PMOS of equal width (ss_cold,
# 3.07 at 90% of the swing), and 3.6 leaves margin. Where the NMOS is at the
# bin minimum the PMOS is widened to keep the ratio.
MSB_PMOS_W = 24.0
PMOS_L = 0.15
NMOS_L = 1.0
DRIVE_RATIO = 3.6
MIN_W = 0.42
DIFFUSION_UM = 0.29

# Bits 9 to 1 let go of their plates while share is high (merged-capacitor
# search). Each driver device has a release device of the same size in series
# on the plate side, and both are twice the width of a lone driver, so that the
# stack keeps the drive of mode 0. The NMOS stack of two 1 um devices is exactly
# half as strong per width, and the short PMOS stack loses less than half, so
# the fall stays no faster than the rise.
SHARED_BITS = range(BITS - 1, 0, -1)
STACK_FACTOR = 2

# The share complement falls at once and rises slowly. A slow fall lets the
# NMOS stack pull a plate toward vss for nanoseconds at every return to the vcm
# bus, while d already holds the mid-code, and so drags the bus below VREF/2.
# The inverter NMOS is therefore a quarter of the release NMOS's width, and its
# PMOS stays at the bin minimum, so the stack engages after d has settled.
RELEASE_INVERTER_SHARE = 0.25

# The release PMOS takes its gate from a second inverter on the share complement,
# so that both release devices engage together as the complement rises. With its
# gate on share the pull-up engaged nanoseconds before the pull-down, and in a
# pump, where every pair leaves the bus at once, the rising plates kicked a top
# plate near full scale past VDD while the falling plate still floated. The
# inverter PMOS turns the release PMOS off within 1 ns of the rise of share. Its
# NMOS is half as wide, because its edge only follows the slow complement.
RELEASE_GATE_SHARE = 0.125


def mos_line(name, drain, gate, source, body, model, width, length, reason):
    area = round(width * DIFFUSION_UM, 4)
    perimeter = round(2 * (width + DIFFUSION_UM), 4)
    return (f"{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g} $ {reason}")


def driver_width(msb_width, bit):
    return max(MIN_W, round(msb_width / 2 ** (BITS - 1 - bit), 2))


def driver_widths(bit):
    """PMOS and NMOS widths of one bit, with the PMOS at least DRIVE_RATIO times the NMOS."""
    pmos = max(driver_width(MSB_PMOS_W, bit), round(MIN_W * DRIVE_RATIO, 2))
    nmos = max(MIN_W, round(pmos / DRIVE_RATIO, 2))
    return pmos, nmos


def released_driver(bit, pmos, nmos):
    """Driver of one shared bit: each device with a release device in series on the plate side."""
    pmos_stack = round(STACK_FACTOR * pmos, 2)
    nmos_stack = round(STACK_FACTOR * nmos, 2)
    units = 2 ** bit
    inverter = max(MIN_W, round(RELEASE_INVERTER_SHARE * nmos_stack, 2))
    gate_pmos = max(MIN_W, round(RELEASE_GATE_SHARE * pmos_stack, 2))
    gate_nmos = max(MIN_W, round(gate_pmos / 2, 2))
    pmos_reason = (f"with its release device pulls {units} units of 11.2 fF to vref within 15 ns at ss_cold"
                   if pmos > round(MIN_W * DRIVE_RATIO, 2) else f"{DRIVE_RATIO:g} times the NMOS")
    nmos_reason = (f"1/{DRIVE_RATIO:g} of the PMOS width, so the fall never outpaces the rise"
                   if nmos > MIN_W else "twice the bin minimum, as the stack needs")
    return [
        mos_line(f"xdrive{bit}_p", f"up{bit}", f"d{bit}", "vref", "vref",
                 "sky130_fd_pr__pfet_01v8", pmos_stack, PMOS_L, pmos_reason),
        mos_line(f"xrelease{bit}_p", f"bottom{bit}", f"share{bit}_d", f"up{bit}", "vref",
                 "sky130_fd_pr__pfet_01v8", pmos_stack, PMOS_L, "as its driver, off while share is high"),
        mos_line(f"xdrive{bit}_n", f"down{bit}", f"d{bit}", "vss", "vss",
                 "sky130_fd_pr__nfet_01v8", nmos_stack, NMOS_L, nmos_reason),
        mos_line(f"xrelease{bit}_n", f"bottom{bit}", f"share{bit}_b", f"down{bit}", "vss",
                 "sky130_fd_pr__nfet_01v8", nmos_stack, NMOS_L, "as its driver and as long, so the stack halves exactly"),
        mos_line(f"xshare{bit}_b_p", f"share{bit}_b", f"share{bit}", "vdd", "vdd",
                 "sky130_fd_pr__pfet_01v8", MIN_W, PMOS_L,
                 "bin minimum, its slow rise engages both release devices after d has settled"),
        mos_line(f"xshare{bit}_b_n", f"share{bit}_b", f"share{bit}", "vss", "vss",
                 "sky130_fd_pr__nfet_01v8", inverter, PMOS_L,
                 "a quarter of the release NMOS, which it turns off well under 1 ns"
                 if inverter > MIN_W else "bin minimum, turns the release NMOS off well under 1 ns"),
        mos_line(f"xshare{bit}_d_p", f"share{bit}_d", f"share{bit}_b", "vdd", "vdd",
                 "sky130_fd_pr__pfet_01v8", gate_pmos, PMOS_L,
                 "an eighth of the release PMOS, which it turns off within 1 ns"
                 if gate_pmos > MIN_W else "bin minimum, turns the release PMOS off within 1 ns"),
        mos_line(f"xshare{bit}_d_n", f"share{bit}_d", f"share{bit}_b", "vss", "vss",
                 "sky130_fd_pr__nfet_01v8", gate_nmos, PMOS_L,
                 "half its PMOS, as its edge follows the slow rise of the complement"
                 if gate_nmos > MIN_W else "bin minimum"),
    ]


def split_units():
    return 2 ** SPLIT_BIT


def ring_units(columns=COLUMNS, rows=ROWS, ring=RING):
    """Dummy units in a ring of the given width around a columns x rows array."""
    for value in (columns, rows, ring):
        if not isinstance(value, int) or isinstance(value, bool) or value < 1:
            raise ValueError(f"array size must be a positive whole number, not {value!r}")
    return (columns + 2 * ring) * (rows + 2 * ring) - columns * rows


def netlist():
    data = " ".join(f"d{bit}" for bit in reversed(range(BITS)))
    shares = " ".join(f"share{bit}" for bit in SHARED_BITS)
    bottoms = " ".join(f"bottom{bit}" for bit in SHARED_BITS)
    lines = [
        "* cdac",
        "* Generated by circuit/make_cdac.py. Do not edit by hand.",
        f".subckt cdac top top_lsb {data}",
        f"+ {shares}",
        f"+ {bottoms}",
        "+ vref vdd vss",
    ]

    for bit in reversed(range(BITS)):
        units = 2 ** bit
        pmos, nmos = driver_widths(bit)
        pmos_reason = (f"pulls {units} units of 11.2 fF to vref within 15 ns at ss_cold"
                       if pmos > round(MIN_W * DRIVE_RATIO, 2)
                       else f"{DRIVE_RATIO:g} times the NMOS at its bin minimum")
        nmos_reason = (f"1/{DRIVE_RATIO:g} of the PMOS width, so the fall never outpaces the rise"
                       if nmos > MIN_W else "bin minimum")
        if bit in SHARED_BITS:
            lines += ["", f"* bit {bit} driver, released while share{bit} is high"]
            lines += released_driver(bit, pmos, nmos)
        else:
            lines += [
                "",
                f"* bit {bit} driver",
                mos_line(f"xdrive{bit}_p", f"bottom{bit}", f"d{bit}", "vref", "vref",
                         "sky130_fd_pr__pfet_01v8", pmos, PMOS_L, pmos_reason),
                mos_line(f"xdrive{bit}_n", f"bottom{bit}", f"d{bit}", "vss", "vss",
                         "sky130_fd_pr__nfet_01v8", nmos, NMOS_L, nmos_reason),
            ]
        lines.append(f"* bit {bit} units")
        plate = "top" if bit >= SPLIT_BIT else "top_lsb"
        lines += [f"xunit{bit}_{index} {plate} bottom{bit} sky130_fd_pr__cap_mim_m3_1 "
                  f"w={UNIT_UM:g} l={UNIT_UM:g}" for index in range(units)]

    lines += [
        "",
        "* dummy units",
        f"xdummy top_lsb vss sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}",
    ]
    lines += [f"xring{index} vss vss sky130_fd_pr__cap_mim_m3_1 w={UNIT_UM:g} l={UNIT_UM:g}"
              for index in range(ring_units())]
    lines += [".ends cdac", ""]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path,
                        default=pathlib.Path(__file__).with_name("cdac.spice"))
    arguments = parser.parse_args()

    text = netlist()
    arguments.output.write_text(text)
    units = text.count("sky130_fd_pr__cap_mim_m3_1")
    drivers = text.count("\nxdrive") + text.count("\nxrelease")
    dummies = 1 + ring_units()
    print(f"make_cdac: wrote {arguments.output}: {units} unit capacitors "
          f"({units - dummies} switched, {dummies} dummies), {drivers} driver transistors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
