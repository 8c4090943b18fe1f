# kit characterisation
import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "bench" / "characterise.spice"
BUILD = ROOT / "build" / "sizing"

# corners of the characterisation
CORNERS = {
    "tt": {"process": "tt", "temp": 27.0, "vdd": 1.8, "cap": "nom"},
    "ss_cold": {"process": "ss", "temp": 0.0, "vdd": 1.5, "cap": "high"},
    "ss_hot": {"process": "ss", "temp": 70.0, "vdd": 1.5, "cap": "high"},
    "ff_hot": {"process": "ff", "temp": 70.0, "vdd": 1.9, "cap": "low"},
}

# reference devices of the deck
REFERENCE_WIDTH = {"pair": 10.0, "latch": 10.0, "load": 1.0, "diode": 1.0, "tail": 1.0}
LENGTHS = {"pair": 0.5, "latch": 0.5, "load": 1.5, "mirror": 1.0}
# Body steps reach 0.8 V and the gate sweep goes below zero, because a fully steered
# pair lifts its source to about 0.7 V and leaves the off side's gate well below it.
BODY_STEPS = [0.1 * k for k in range(9)]
DENSITY_FLOOR_VGS = 0.1
TAIL_DRAIN_STEPS = [0.05 + 0.05 * k for k in range(12)]
INSTANCE = {
    "pair": "m.xpair.msky130_fd_pr__nfet_01v8_lvt",
    "latch": "m.xlatch.msky130_fd_pr__nfet_01v8_lvt",
    "load": "m.xload.msky130_fd_pr__pfet_01v8_lvt",
    "diode": "m.xdiode.msky130_fd_pr__nfet_01v8",
    "tail": "m.xtail.msky130_fd_pr__nfet_01v8",
}


class CharacterisationError(RuntimeError):
    pass


def mim_parameters(cap_corner):
    """Area density (F/um^2) and width bias (um) of cap_mim_m3_1 from the kit's corner file."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharacterisationError("PDK_ROOT is not set")
    path = pathlib.Path(pdk) / f"sky130A/libs.tech/combined/continuous/parameters_cap_{cap_corner}.spice"
    values = {}
    for line in path.read_text().splitlines():
        match = re.match(r"\.param\s+(sw_cap_mim_(?:ca|dw))\s*=\s*\{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}",
                         line.strip())
        if match:
            values[match[1]] = float(match[2]) + float(match[3])
    if set(values) != {"sw_cap_mim_ca", "sw_cap_mim_dw"}:
        raise CharacterisationError(f"{path}: MIM parameters missing")
    return values["sw_cap_mim_ca"], values["sw_cap_mim_dw"] * 1e6


def mim_unit(side, cap_corner):
    """Capacitance of one square cap_mim_m3_1 of the given drawn side (um)."""
    density, bias = mim_parameters(cap_corner)
    return density * (side + bias) ** 2


def read_table(path):
    lines = pathlib.Path(path).read_text().splitlines()
    if len(lines) < 2:
        raise CharacterisationError(f"{path}: no data")
    names = lines[0].split()
    rows = [line.split() for line in lines[1:] if line.strip()]
    if any(len(row) != len(names) for row in rows):
        raise CharacterisationError(f"{path}: ragged table")
    data = np.array(rows, dtype=float)
    return {name: data[:, index] for index, name in enumerate(names)}


def run_corner(corner):
    settings = CORNERS[corner]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise CharacterisationError("PDK_ROOT is not set")
    library = pathlib.Path(pdk) / "sky130A/libs.tech/combined/sky130.lib.spice"
    folder = BUILD / corner
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "corner.spice").write_text(
        f".lib {library} {settings['process']}\n.temp {settings['temp']}\n")
    (folder / "characterise.spice").write_text(DECK.read_text())
    for name in ("gate_sweep.txt", "tail_sweep.txt", "mim.txt"):
        (folder / name).unlink(missing_ok=True)
    result = subprocess.run(["ngspice", "-b", "characterise.spice"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "characterise_done = 1" not in result.stdout:
        raise CharacterisationError(f"characterisation failed at {corner}, see {folder}/ngspice.log")
    return folder


def read_mim(path):
    """Area (F/um^2) and perimeter (F/um) capacitance from the 10 x 10 and 4 x 4 um MIMs."""
    values = {}
    for line in pathlib.Path(path).read_text().splitlines():
        if "=" in line:
            name, number = line.split("=")
            values[name.strip()] = float(number)
    if "mim_large" not in values or "mim_small" not in values:
        raise CharacterisationError(f"{path}: MIM figures missing")
    matrix = np.array([[100.0, 40.0], [16.0, 16.0]])
    area, perimeter = np.linalg.solve(matrix, [values["mim_large"], values["mim_small"]])
    return float(area), float(perimeter)


class Curves:
    """Small-signal data of one device kind against gate voltage, per um of width."""

    def __init__(self, vgs, columns, length, width):
        order = np.argsort(vgs)
        self.vgs = vgs[order]
        self.length = length
        self.data = {key: np.abs(value[order]) / width for key, value in columns.items()}

    def at_vgs(self, key, vgs):
        return float(np.interp(vgs, self.vgs, self.data[key]))

    def vgs_for_density(self, density):
        """Gate voltage that gives density (A per um of width)."""
        above = self.vgs >= DENSITY_FLOOR_VGS
        current = self.data["id"][above]
        if not current[0] < density < current[-1]:
            raise ValueError(f"current density {density:.3g} A/um is off the characterised range")
        return float(np.interp(np.log(density), np.log(current), self.vgs[above]))

    def at_density(self, key, density):
        return self.at_vgs(key, self.vgs_for_density(density))


class Kit:
    """Characterised devices of one corner."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.vdd = CORNERS[corner]["vdd"]
        self.temp = CORNERS[corner]["temp"]
        self.cap = CORNERS[corner]["cap"]
        gate = read_table(folder / "gate_sweep.txt")
        tail = read_table(folder / "tail_sweep.txt")
        points = len(gate["v-sweep"]) // len(BODY_STEPS)
        if points * len(BODY_STEPS) != len(gate["v-sweep"]):
            raise CharacterisationError("gate sweep does not split into body steps")

        def columns(kind, keys, rows):
            return {key: gate[f"@{INSTANCE[kind]}[{key}]"][rows] for key in keys}

        first = slice(0, points)
        vgs = gate["v-sweep"][first]
        self.pair = []
        for step in range(len(BODY_STEPS)):
            rows = slice(step * points, (step + 1) * points)
            self.pair.append(Curves(vgs, columns("pair", ["id", "gm", "gds", "cgg", "cgd", "cgs", "cgdo", "cgso",
                                                          "capbd", "capbs", "qg", "gmbs"], rows),
                                    LENGTHS["pair"], REFERENCE_WIDTH["pair"]))
        self.latch = Curves(vgs, columns("latch", ["id", "cgg"], first), LENGTHS["latch"],
                            REFERENCE_WIDTH["latch"])
        self.load = Curves(vgs, columns("load", ["id", "gm", "gds", "cgg", "cgdo", "capbd"], first),
                           LENGTHS["load"], REFERENCE_WIDTH["load"])
        self.diode = Curves(vgs, columns("diode", ["id", "gm", "cgg"], first), LENGTHS["mirror"],
                            REFERENCE_WIDTH["diode"])
        steps = len(TAIL_DRAIN_STEPS)
        gates = len(tail["v-sweep"]) // steps
        if gates * steps != len(tail["v-sweep"]):
            raise CharacterisationError("tail sweep does not split into drain steps")
        self.tail_vgs = tail["v-sweep"][:gates]
        key = "@" + INSTANCE["tail"]
        width = REFERENCE_WIDTH["tail"]
        self.tail_id = np.abs(tail[f"{key}[id]"]).reshape(steps, gates) / width
        self.tail_capbd = np.abs(tail[f"{key}[capbd]"]).reshape(steps, gates) / width
        self.mim_area, self.mim_perimeter = read_mim(folder / "mim.txt")

    def pair_curves(self, vsb):
        """Pair curves at source-to-body voltage vsb, interpolated between body steps."""
        vsb = min(max(vsb, BODY_STEPS[0]), BODY_STEPS[-1])
        low = min(int(round(vsb / 0.1, 9)), len(BODY_STEPS) - 2)
        share = (vsb - BODY_STEPS[low]) / (BODY_STEPS[low + 1] - BODY_STEPS[low])
        return self.pair[low], self.pair[low + 1], share

    def tail_density(self, vgs, vds):
        """Tail current per um of width at gate voltage vgs and drain voltage vds."""
        return self.tail_at(self.tail_id, vgs, vds)

    def tail_at(self, table, vgs, vds):
        row = [np.interp(vgs, self.tail_vgs, table[step]) for step in range(len(TAIL_DRAIN_STEPS))]
        return float(np.interp(vds, TAIL_DRAIN_STEPS, row))


def characterise(corners=("tt", "ss_cold", "ss_hot", "ff_hot"), log=print):
    kits = {}
    for corner in corners:
        log(f"characterising the kit at {corner}")
        kits[corner] = Kit(corner, run_corner(corner))
    return kits
