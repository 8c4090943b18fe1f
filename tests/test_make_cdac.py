import importlib.util
import pathlib
import re

import pytest

CIRCUIT = pathlib.Path(__file__).resolve().parents[1] / "circuit"


def load_writer():
    spec = importlib.util.spec_from_file_location("make_cdac", CIRCUIT / "make_cdac.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_committed_netlist_matches_writer():
    print("comparing circuit/cdac.spice with a fresh run of make_cdac")
    assert (CIRCUIT / "cdac.spice").read_text() == load_writer().netlist()


def test_every_bit_has_its_own_units():
    text = load_writer().netlist()
    print("counting unit capacitors per bit")
    for bit in range(10):
        plate = "top" if bit >= 6 else "top_lsb"
        units = re.findall(rf"^xunit{bit}_\d+ {plate} bottom{bit} sky130_fd_pr__cap_mim_m3_1 w=2 l=2$",
                           text, re.MULTILINE)
        assert len(units) == 2 ** bit
    assert re.search(r"^xdummy top_lsb vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2$", text, re.MULTILINE)


def test_split_group_fills_two_columns():
    writer = load_writer()
    text = writer.netlist()
    print("counting units on top and top_lsb")
    assert len(re.findall(r"^x(?:unit\d+_\d+|dummy) top ", text, re.MULTILINE)) == 960
    assert len(re.findall(r"^x(?:unit\d+_\d+|dummy) top_lsb ", text, re.MULTILINE)) == 64
    assert writer.split_units() % writer.ROWS == 0
    assert text.count("sky130_fd_pr__cap_mim_m3_1") == 1024 + writer.ring_units()


def test_no_copies_and_header():
    text = load_writer().netlist()
    print("checking header and copy-free instances")
    lines = text.splitlines()
    assert lines[0] == "* cdac"
    assert "make_cdac.py" in lines[1] and "not edit" in lines[1]
    assert not re.search(r"\bm=", text)
    assert not re.search(r"\bmult=", text)


def test_driver_widths_halve_to_the_minimum():
    writer = load_writer()
    print("checking driver scaling")
    assert writer.driver_width(24.0, 9) == 24.0
    assert writer.driver_width(24.0, 8) == 12.0
    assert writer.driver_width(24.0, 0) == writer.MIN_W


def test_fall_never_outpaces_the_rise():
    writer = load_writer()
    print("checking the PMOS to NMOS width ratio of every driver")
    assert writer.driver_widths(9) == (24.0, 6.67)
    assert writer.driver_widths(0) == (1.51, 0.42)
    for bit in range(10):
        pmos, nmos = writer.driver_widths(bit)
        assert nmos >= writer.MIN_W
        assert pmos >= writer.DRIVE_RATIO * nmos - 0.02
    text = writer.netlist()
    assert len(re.findall(r"^xdrive\d_n .*__nfet_01v8 w=[0-9.]+ l=1 ", text, re.MULTILINE)) == 10
    assert len(re.findall(r"^xdrive\d_p .*__pfet_01v8 w=[0-9.]+ l=0.15 ", text, re.MULTILINE)) == 10


def test_ports_carry_share_and_shared_plates():
    text = load_writer().netlist()
    print("checking the subcircuit ports")
    header = re.search(r"^\.subckt cdac (.*?)\n(?!\+)", text, re.MULTILINE | re.DOTALL).group(1)
    ports = header.replace("\n+", " ").split()
    assert ports == (["top", "top_lsb"] + [f"d{bit}" for bit in range(9, -1, -1)]
                     + [f"share{bit}" for bit in range(9, 0, -1)]
                     + [f"bottom{bit}" for bit in range(9, 0, -1)] + ["vref", "vdd", "vss"])


def device(text, name):
    match = re.search(rf"^{name} (\S+) (\S+) (\S+) (\S+) (\S+) w=([0-9.]+) l=([0-9.]+) ", text, re.MULTILINE)
    assert match, name
    drain, gate, source, body, model, width, length = match.groups()
    return drain, gate, source, body, model, float(width), float(length)


def test_shared_bits_let_go_while_share_is_high():
    text = load_writer().netlist()
    print("checking the release devices of bits 9 to 1")
    for bit in range(9, 0, -1):
        assert device(text, f"xdrive{bit}_p")[:3] == (f"up{bit}", f"d{bit}", "vref")
        assert device(text, f"xrelease{bit}_p")[:3] == (f"bottom{bit}", f"share{bit}_d", f"up{bit}")
        assert device(text, f"xdrive{bit}_n")[:3] == (f"down{bit}", f"d{bit}", "vss")
        assert device(text, f"xrelease{bit}_n")[:3] == (f"bottom{bit}", f"share{bit}_b", f"down{bit}")
        assert device(text, f"xshare{bit}_b_p")[:3] == (f"share{bit}_b", f"share{bit}", "vdd")
        assert device(text, f"xshare{bit}_b_n")[:3] == (f"share{bit}_b", f"share{bit}", "vss")
        assert device(text, f"xshare{bit}_d_p")[:3] == (f"share{bit}_d", f"share{bit}_b", "vdd")
        assert device(text, f"xshare{bit}_d_n")[:3] == (f"share{bit}_d", f"share{bit}_b", "vss")
        assert "pfet" in device(text, f"xrelease{bit}_p")[4]
        assert "nfet" in device(text, f"xrelease{bit}_n")[4]
    print("checking that bit 0 is driven straight, with no release")
    assert device(text, "xdrive0_p")[:3] == ("bottom0", "d0", "vref")
    assert device(text, "xdrive0_n")[:3] == ("bottom0", "d0", "vss")
    assert not re.search(r"^xrelease0", text, re.MULTILINE)


def test_stacks_keep_the_lone_drive():
    writer = load_writer()
    text = writer.netlist()
    print("checking that each stack is twice the lone driver, and its release device equal")
    for bit in range(9, 0, -1):
        pmos, nmos = writer.driver_widths(bit)
        for kind, lone, length in (("p", pmos, 0.15), ("n", nmos, 1.0)):
            drive = device(text, f"xdrive{bit}_{kind}")
            release = device(text, f"xrelease{bit}_{kind}")
            assert drive[5] == pytest.approx(2 * lone, abs=0.011)
            assert release[5:] == drive[5:]
            assert drive[6] == length
        assert device(text, f"xdrive{bit}_p")[5] >= writer.DRIVE_RATIO * device(text, f"xdrive{bit}_n")[5] - 0.04
    assert device(text, "xdrive9_p")[5] == 48.0
    assert device(text, "xdrive9_n")[5] == 13.34


def test_ring_of_shorted_dummies():
    writer = load_writer()
    text = writer.netlist()
    print("counting the ring dummies, both plates on vss")
    assert writer.ring_units() == 132
    assert writer.ring_units(2, 2) == 12
    ring = re.findall(r"^xring\d+ vss vss sky130_fd_pr__cap_mim_m3_1 w=2 l=2$", text, re.MULTILINE)
    assert len(ring) == 132


def test_garbled_array_size_is_refused():
    writer = load_writer()
    print("checking that a garbled array size raises")
    for columns in ("32", 0, -4, 32.0, True):
        with pytest.raises(ValueError):
            writer.ring_units(columns, 32)


def test_extraction_replaces_the_wire_estimates():
    text = load_writer().netlist()
    print("checking that no wire estimate is left")
    assert not re.search(r"^c", text, re.MULTILINE | re.IGNORECASE)


def test_sampler_bench_unit_follows_the_writer():
    print("unit side of the sampler bench's cp_ff against the writer")
    bench = (CIRCUIT.parent / "bench" / "sampler.spice").read_text()
    side = re.search(r"^\.param unit_side_um = ([0-9.]+)$", bench, re.MULTILINE)
    assert side and float(side.group(1)) == load_writer().UNIT_UM


def test_share_complement_releases_fast_and_engages_slowly():
    writer = load_writer()
    text = writer.netlist()
    print("checking the share inverters: NMOS a quarter of the release NMOS, PMOS at the minimum")
    for bit in range(9, 0, -1):
        release = device(text, f"xrelease{bit}_n")[5]
        assert device(text, f"xshare{bit}_b_n")[5] == pytest.approx(max(writer.MIN_W, release / 4), abs=0.011)
        assert device(text, f"xshare{bit}_b_p")[5] == writer.MIN_W
    assert device(text, "xshare9_b_n")[5] == 3.33


def test_release_pmos_gate_follows_the_share_complement():
    writer = load_writer()
    text = writer.netlist()
    print("checking the release PMOS gate inverters: PMOS an eighth of the release PMOS, NMOS half of it")
    for bit in range(9, 0, -1):
        release = device(text, f"xrelease{bit}_p")[5]
        pmos = device(text, f"xshare{bit}_d_p")
        nmos = device(text, f"xshare{bit}_d_n")
        assert pmos[5] == pytest.approx(max(writer.MIN_W, release / 8), abs=0.011)
        assert nmos[5] == pytest.approx(max(writer.MIN_W, pmos[5] / 2), abs=0.011)
        assert pmos[3:5] == ("vdd", "sky130_fd_pr__pfet_01v8")
        assert pmos[6] == nmos[6] == 0.15
    assert device(text, "xshare9_d_p")[5] == 6.0
    assert device(text, "xshare9_d_n")[5] == 3.0
