# sizing against ngspice
import os
import re
import subprocess

import pytest

from sizing import budget, kit, preamp

TOLERANCE = 0.25
LIBRARY = os.path.join(os.environ.get("PDK_ROOT", "/missing"), "sky130A/libs.tech/combined/sky130.lib.spice")
PAIR = "sky130_fd_pr__nfet_01v8_lvt"
LOAD = "sky130_fd_pr__pfet_01v8_lvt"
MIRROR = "sky130_fd_pr__nfet_01v8"

DECK = """* preamp and bias operating point
.lib {library} tt
.include {root}/circuit/preamp.spice
.include {root}/circuit/bias.spice
vsupply vdd 0 1.8
ibias vdd ibias 1u
vinp drive_p 0 dc 0.6 ac 0.5
vinn drive_n 0 dc 0.6 ac -0.5
rsource_p drive_p inp 2k
rsource_n drive_n inn 2k
xbias ibias tail_bias vdd 0 bias
xpre inp inn outp outn tail_bias vdd 0 preamp
.control
set num_threads=1
op
{prints}
ac lin 1 1meg 1meg
let gain = vm(outp, outn)
print gain
.endc
.end
"""


def device(name, model, key):
    return f"@m.xpre.{name}.m{model}[{key}]"


@pytest.fixture(scope="module")
def design():
    print("characterising the kit for the sizing")
    kits = kit.characterise()
    floors = budget.stage_floors()
    sizes = preamp.size(kits, floors)
    return {"sizes": sizes, "kits": kits, "tt": preamp.evaluate(kits["tt"], sizes)}


@pytest.fixture(scope="module")
def operating_point(design):
    print("running the preamp and bias operating point at tt")
    units = design["sizes"]["tail_units"]
    quantities = [device(f"xmt{k}", MIRROR, "id") for k in range(1, units + 1)]
    quantities += [device(f"xmp{k}", PAIR, key) for k in range(1, 5) for key in ("id", "gm")]
    quantities += [device("xlp", LOAD, "gm"), "v(outp)", "v(outn)", "v(xpre.tail)"]
    prints = "\n".join(f"print {quantity}" for quantity in quantities)
    folder = kit.BUILD / "test_op"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "op.spice").write_text(DECK.format(library=LIBRARY, root=kit.ROOT, prints=prints))
    result = subprocess.run(["ngspice", "-b", "op.spice"], cwd=folder, capture_output=True, text=True, timeout=120)
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"^\s*(\S+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            values[match.group(1)] = float(match.group(2))
    missing = [quantity for quantity in quantities + ["gain"] if quantity not in values]
    assert result.returncode == 0 and not missing, f"ngspice gave no {missing}"
    return {
        "tail_current": sum(values[device(f"xmt{k}", MIRROR, "id")] for k in range(1, units + 1)),
        "pair_current": sum(values[device(f"xmp{k}", PAIR, "id")] for k in range(1, 5)),
        "gm_pair": sum(values[device(f"xmp{k}", PAIR, "gm")] for k in range(1, 5)),
        "gm_load": values[device("xlp", LOAD, "gm")],
        "output_common_mode": (values["v(outp)"] + values["v(outn)"]) / 2,
        "tail_vds": values["v(xpre.tail)"],
        "gain": values["gain"],
    }


@pytest.mark.parametrize("name", ["tail_current", "pair_current", "gm_pair", "gm_load",
                                  "output_common_mode", "tail_vds", "gain"])
def test_prediction_matches_ngspice(design, operating_point, name):
    predicted = design["tt"][name]
    simulated = operating_point[name]
    print(f"{name}: predicted {predicted:.4g}, ngspice {simulated:.4g}")
    assert predicted == pytest.approx(simulated, rel=TOLERANCE)


def netlist_devices(path, model):
    """Width, length and count of each model in a subcircuit file."""
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split("$")[0].split()
        if len(fields) > 5 and fields[5] == model or len(fields) > 3 and fields[3] == model:
            sizes = dict(field.split("=") for field in fields if "=" in field)
            key = (float(sizes["w"]), float(sizes["l"]))
            found[key] = found.get(key, 0) + 1
    return found


def test_netlists_carry_the_printed_sizes(design):
    print("sizes in circuit/preamp.spice and circuit/bias.spice")
    expected = preamp.netlist_sizes(design["sizes"])
    circuit = kit.ROOT / "circuit"
    pair = netlist_devices(circuit / "preamp.spice", PAIR)
    load = netlist_devices(circuit / "preamp.spice", LOAD)
    tail = netlist_devices(circuit / "preamp.spice", MIRROR)
    bias = netlist_devices(circuit / "bias.spice", MIRROR)
    capacitor = netlist_devices(circuit / "preamp.spice", "sky130_fd_pr__cap_mim_m3_1")
    bias_filter = netlist_devices(circuit / "bias.spice", "sky130_fd_pr__cap_mim_m3_1")

    def entry(name, sides=1):
        item = expected[name]
        return {(item["w"], item["l"]): item["count"] * sides}

    dummy = expected["dummy"]
    assert (dummy["w"], dummy["l"]) == (expected["pair"]["w"], expected["pair"]["l"])
    assert pair == {(dummy["w"], dummy["l"]): 2 * (expected["pair"]["count"] + dummy["count"])}
    assert load == entry("load", 2)
    assert tail == entry("tail")
    assert bias == entry("bias")
    assert capacitor == entry("capacitor", 2)
    assert bias_filter == entry("filter")


CHARGE_DECK = """* preamp input capacitance against differential input
.lib {library} tt
.include {root}/circuit/preamp.spice
.include {root}/circuit/bias.spice
vsupply vdd 0 1.8
ibias vdd ibias 1u
vinp drive_p 0 dc {inp} ac 0.5
vinn drive_n 0 dc {inn} ac -0.5
rsource_p drive_p inp 2k
rsource_n drive_n inn 2k
xbias ibias tail_bias vdd 0 bias
xpre inp inn outp outn tail_bias vdd 0 preamp
.control
set num_threads=1
ac lin 1 1meg 1meg
let input_ff = abs(imag(i(vinp))) / (2 * pi * 1e6 * 0.5) * 1e15
print input_ff
.endc
.end
"""


@pytest.fixture(scope="module")
def input_capacitance():
    print("running the preamp input capacitance at tt, balanced and steered")
    folder = kit.BUILD / "test_charge"
    folder.mkdir(parents=True, exist_ok=True)
    found = {}
    for differential in (0.0, 1.2, -1.2):
        deck = CHARGE_DECK.format(library=LIBRARY, root=kit.ROOT, inp=0.6 + differential / 2,
                                  inn=0.6 - differential / 2)
        (folder / "charge.spice").write_text(deck)
        result = subprocess.run(["ngspice", "-b", "charge.spice"], cwd=folder, capture_output=True,
                                text=True, timeout=120)
        match = re.search(r"^input_ff\s*=\s*([-+0-9.eE]+)", result.stdout, re.MULTILINE)
        assert result.returncode == 0 and match, f"ngspice gave no input capacitance at {differential} V"
        found[differential] = float(match.group(1)) * 1e-15
    return found


def test_input_charge_matches_ngspice(design, input_capacitance):
    from sizing import frontend
    typical = design["kits"]["tt"]
    balanced = frontend.input_capacitance(typical, design["sizes"], 0.0)
    steered = 0.5 * (frontend.input_capacitance(typical, design["sizes"], 1.2)
                     + frontend.input_capacitance(typical, design["sizes"], -1.2))
    simulated_steered = 0.5 * (input_capacitance[1.2] + input_capacitance[-1.2])
    print(f"balanced: predicted {balanced * 1e15:.2f} fF, ngspice {input_capacitance[0.0] * 1e15:.2f} fF")
    print(f"steered: predicted {steered * 1e15:.2f} fF, ngspice {simulated_steered * 1e15:.2f} fF")
    assert balanced == pytest.approx(input_capacitance[0.0], rel=TOLERANCE)
    assert steered == pytest.approx(simulated_steered, rel=TOLERANCE)
    assert balanced - steered == pytest.approx(input_capacitance[0.0] - simulated_steered, rel=TOLERANCE)


def test_split_group_covers_parasitic_and_offset(design):
    from sizing import frontend
    print("split group against the comparator offset at cap low")
    array, wires = frontend.array_netlist(), frontend.core_wires()
    chosen = frontend.split_group(design["kits"], design["sizes"], wires, array)
    assert chosen == array["split_units"]
    low = design["kits"]["ff_hot"]
    smaller = frontend.corner_range(low, design["sizes"], dict(array, split_units=chosen // 2), wires)
    chosen_range = frontend.corner_range(low, design["sizes"], array, wires)
    print(f"range beyond +-1.2 V at the top plates: {chosen // 2} units "
          f"{smaller['top_plate_range'] * 1e3:.2f} mV, {chosen} units {chosen_range['top_plate_range'] * 1e3:.2f} mV, "
          f"offset {frontend.offset_bound() * 1e3:.2f} mV")
    assert smaller["need"] > frontend.SPAN_LIMIT
    assert smaller["top_plate_range"] < frontend.offset_bound() < chosen_range["top_plate_range"]
