#!/usr/bin/env python3
"""Results tables and plots from the last sign-off run"""

import argparse
import csv
import json
import tomllib
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import linearity, spectrum  # noqa: E402

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]
INPUTS = [(2 * i - 9) / 8 * 1.2 for i in range(1, 9)] + [0.3, 1.19, -1.19]
RON_POINTS = ["0v0", "0v2", "0v4", "0v6", "0v8", "1v0", "1v2"]
FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)", re.MULTILINE)

# figures shown per corner: (bench, figure, label, unit, format)
# A bench written as NAME@SUFFIX is read from the run of a row with at = {...},
# whose folder is CORNER_SUFFIX.
MODE_1 = "@mode_1"
TABLE = [
    ("conversion", "code_error_lsb", "DC code error after the two-point fit", "LSB", "{:.2f}"),
    ("conversion", "full_scale_error_lsb", "+-1.19 V against the fitted line", "LSB", "{:.2f}"),
    ("conversion", "sign_code", "code of +0.3 V", "", "{:.0f}"),
    ("conversion", "split_stress_ratio", "largest terminal voltage of a split-switch device over VDD", "", "{:.3f}"),
    ("conversion" + MODE_1, "code_error_lsb", "mode 1: DC code error after the two-point fit", "LSB", "{:.2f}"),
    ("conversion" + MODE_1, "full_scale_error_lsb", "mode 1: +-1.19 V against the fitted line", "LSB", "{:.2f}"),
    ("conversion" + MODE_1, "sign_code", "mode 1: code of +0.3 V", "", "{:.0f}"),
    ("conversion" + MODE_1, "split_stress_ratio", "mode 1: largest terminal voltage of a split-switch device over VDD", "", "{:.3f}"),
    ("conversion" + MODE_1, "vcm_first", "mode 1: vcm bus at the first hold edge", "V", "{:.3f}"),
    ("share_switch", "divider_current_na", "vcm divider current from VREF", "nA", "{:.0f}"),
    ("frontend", "sndr_db", "SNDR implied by the front end's static transfer", "dB", "{:.2f}"),
    ("frontend", "hd3_dbc", "third harmonic implied by the static transfer", "dBc", "{:.1f}"),
    ("frontend", "inl_peak_lsb", "front-end INL, largest", "LSB", "{:.3f}"),
    ("frontend", "span_codes", "codes spanned by +-1.2 V", "", "{:.1f}"),
    ("sampler", "ron_max_ohm", "sampler Ron, largest from 0 to 1.2 V", "ohm", "{:.0f}"),
    ("sampler", "ron_spread_ohm", "sampler Ron spread", "ohm", "{:.1f}"),
    ("sampler", "pedestal_gain_pct", "pedestal slope against input", "%", "{:.3f}"),
    ("sampler", "cp_ff", "top-plate parasitic of sampler and array", "fF", "{:.1f}"),
    ("sampler", "dac_settle_ns", "MSB settling to 0.5 LSB", "ns", "{:.1f}"),
    ("sampler", "boost_stress_ratio", "largest terminal voltage of a boosted device over VDD", "", "{:.3f}"),
    ("sampler", "stress_ratio", "largest terminal voltage of any sampler device over VDD", "", "{:.3f}"),
    ("sampler_start", "boost_charge_ns", "bootstrap charge from empty to 95%", "ns", "{:.1f}"),
    ("split_switch", "join_full_ns", "LSB group joined after the hold edge", "ns", "{:.1f}"),
    ("comparator", "delay_ns", "comparator delay, 1.2 mV after a large opposite decision", "ns", "{:.2f}"),
    ("noise", "input_noise_uv", "preamplifier noise at the input (.noise estimate)", "uV rms", "{:.0f}"),
    ("noise", "latch_noise_referred_uv", "latch noise over preamplifier gain (.noise estimate)", "uV rms", "{:.0f}"),
    ("power", "total_uw", "total power, reference included", "uW", "{:.1f}"),
    ("power", "vref_uw", "VREF power", "uW", "{:.2f}"),
    ("power_mode1", "total_uw", "mode 1: total power, reference and vcm divider included", "uW", "{:.1f}"),
    ("power_mode1", "vref_uw", "mode 1: VREF power", "uW", "{:.2f}"),
    ("energy", "mode0_cu", "reference energy a conversion, mode 0", "Cu VREF^2", "{:.0f}"),
    ("energy", "mode1_cu", "reference energy a conversion, mode 1 with the divider", "Cu VREF^2", "{:.0f}"),
    ("energy", "energy_ratio", "reference energy of mode 1 over mode 0", "", "{:.3f}"),
    ("vcm_start_swing", "top_plate_low_v", "mode 1 start-up at +-1.19 V: lowest top plate", "V", "{:.3f}"),
    ("vcm_start_swing", "top_plate_high_mv", "mode 1 start-up at +-1.19 V: highest top plate above VDD", "mV", "{:.1f}"),
    ("power_up@supply_ramp_2e-05", "first_code_error_lsb", "first code after a 20 us supply ramp against the third", "LSB", "{:.0f}"),
    ("power_up@supply_ramp_1.07e-06", "first_code_error_lsb", "first code after a 1.07 us supply ramp against the third", "LSB", "{:.0f}"),
    ("power_up@mode_1_supply_ramp_2e-05", "first_code_error_lsb", "mode 1: first code after a 20 us supply ramp against the third", "LSB", "{:.0f}"),
    ("power_up@mode_1_supply_ramp_1.07e-06", "first_code_error_lsb", "mode 1: first code after a 1.07 us supply ramp against the third", "LSB", "{:.0f}"),
]


# where each bench's figures come from
# The drawn leaves (arrays, split and share switches, comparator core) are simulated
# from their extractions wherever a bench places them; the samplers stay schematic.
PATH = "extracted leaves, sampler schematic"
SOURCES = {
    "conversion": PATH,
    "frontend": PATH,
    "power": PATH + ", controller as kit cells",
    "power_mode1": PATH + ", controller as kit cells",
    "comparator": "extracted",
    "noise": "extracted core and latch schematic, .noise estimate",
    "offset": "extracted",
    "sampler": "sampler schematic, extracted array",
    "sampler_start": "sampler schematic, extracted array",
    "split_switch": PATH,
    "share_switch": "extracted",
    "vcm_start": PATH,
    "vcm_start_swing": PATH,
    "power_up": PATH,
    "energy": PATH,
    "model_dnl": "model",
    "model_sndr": "model",
    "agreement": "model against transistors",
    "logic": "RTL",
    "flow": "routed controller",
}
# the configurations of the drawn leaves
LEAVES = ["comparator_core", "cdac", "split_switch", "share_switch"]
TABLE_START = "<!-- rows: generated by doc/make_results.py -->"
TABLE_END = "<!-- end of generated rows -->"


def figures(run, bench, corner):
    """The figures that one run printed, by name, last value kept."""
    bench, _, suffix = bench.partition("@")
    folder = run / "spec" / bench / (f"{corner}_{suffix}" if suffix else corner)
    log = folder / "run.log"
    if not log.exists():
        log = folder / "command.log"
    if not log.exists():
        return {}
    values = {name: float(value) for name, value in FIGURE.findall(log.read_text(errors="replace"))}
    post = log.with_name("post.log")
    if post.exists():
        values |= {name: float(value) for name, value in FIGURE.findall(post.read_text(errors="replace"))}
    return values


def row_lines(report):
    lines = []
    for group, check in report["checks"].items():
        for item in check.get("items", []):
            status = "open, listed in signoff/pending" if item.get("pending") else item["status"]
            name = item["name"] if group == "spec" else f"{group}: {item['name']}"
            lines.append(f"| {name} | {status} | {item['text']} |")
    return lines


def tables(run, report, leaves, label):
    verdicts = ", ".join(f"{leaf['verdict']} for {name}" for name, leaf in leaves.items())
    lines = [
        "# Results",
        "",
        f"Generated by doc/make_results.py from {label}"
        f" (verdict {report['verdict']} for the converter, {verdicts})."
        " Every bench simulates the arrays, the split and share switches and the comparator core"
        " (preamplifier, latch and bias) from their Magic extractions, and the samplers from"
        " their schematic, in ngspice. Do not edit by hand.",
        "",
        "## Figures by corner",
        "",
        "| Figure | Unit | " + " | ".join(CORNERS) + " |",
        "|---|---|" + "---|" * len(CORNERS),
    ]
    for bench, name, text, unit, form in TABLE:
        cells = []
        for corner in CORNERS:
            value = figures(run, bench, corner).get(name)
            cells.append("" if value is None else form.format(value))
        lines.append(f"| {text} | {unit} | " + " | ".join(cells) + " |")
    lines += ["", "## Rows of the converter", "", "| Row | Status | Result |", "|---|---|---|"]
    lines += row_lines(report)
    for name, leaf in leaves.items():
        lines += ["", f"## Checks of the drawn leaf ({name})", "", "| Check | Status | Result |",
                  "|---|---|---|"]
        lines += row_lines(leaf)
    return "\n".join(lines) + "\n"


def rows(config):
    """Every row of a configuration and its includes, in order."""
    data = tomllib.loads(config.read_text())
    found = []
    if "include" in data:
        found += rows(ROOT / data["include"])
    return found + data.get("spec", [])


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def number(value):
    return f"{value:.4g}"


def datasheet_rows(run, report, label):
    """The datasheet's table of rows: least, typical and greatest over the corners."""
    values = {}
    with open(run / "spec" / "values.csv", newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    status = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    lines = [
        TABLE_START,
        f"Generated from {label}. Least and greatest are over the corners (and samples) at"
        " which the row is held, typical is tt where the row is held there.",
        "",
        "| Row | Limit | Least | Typical | Greatest | Unit | From | Status |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for row in rows(ROOT / "signoff/backstay_sar.toml"):
        name = row["name"]
        records = values.get(name, [])
        numbers = [float(record["value"]) for record in records]
        typical = [float(record["value"]) for record in records if record["where"] == "tt"]
        item = status.get(name, {})
        if item.get("pending"):
            state = "open (signoff/pending)"
        elif row.get("stretch"):
            state = "stretch, printed"
        else:
            state = item.get("status", "not run")
        cells = [number(min(numbers)) if numbers else "", number(typical[0]) if typical else "",
                 number(max(numbers)) if numbers else ""]
        lines.append(f"| {name} | {limit_text(row)} | " + " | ".join(cells)
                     + f" | {row.get('unit', '')} | {SOURCES.get(row['figure'].split('.')[0], '')} | {state} |")
    lines.append(TABLE_END)
    return "\n".join(lines)


def write_datasheet(run, report, label):
    path = ROOT / "doc/datasheet.md"
    text = path.read_text()
    if TABLE_START not in text or TABLE_END not in text:
        sys.exit("make_results: doc/datasheet.md has no marked table of rows")
    head, rest = text.split(TABLE_START, 1)
    tail = rest.split(TABLE_END, 1)[1]
    path.write_text(head + datasheet_rows(run, report, label) + tail)


def finish(figure, axis, path, xlabel, ylabel, title):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    matplotlib.pyplot.close(figure)


def plots(run, folder):
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # sampler Ron against input
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        values = figures(run, "sampler", corner)
        if all(f"ron_{point}" in values for point in RON_POINTS):
            axis.plot([float(point.replace("v", ".")) for point in RON_POINTS],
                      [values[f"ron_{point}"] for point in RON_POINTS], marker="o", label=corner)
    finish(figure, axis, folder / "sampler_ron.png", "input (V)", "Ron (ohm)",
           "Sampler on-resistance, schematic")

    # conversion error against input
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        values = figures(run, "conversion", corner)
        codes = [values.get(f"code{n}") for n in range(1, 12)]
        if None in codes:
            continue
        low, high = codes[0], codes[7]
        slope = (high - low) / (INPUTS[7] - INPUTS[0])
        errors = [code - (low + slope * (vin - INPUTS[0])) for code, vin in zip(codes, INPUTS)]
        order = sorted(range(len(INPUTS)), key=INPUTS.__getitem__)
        axis.plot([INPUTS[k] for k in order], [errors[k] for k in order], marker="o", label=corner)
    axis.axhline(3, color="grey", linestyle="--", linewidth=0.8)
    axis.axhline(-3, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axis, folder / "conversion_error.png", "differential input (V)",
           "code error after fit (LSB)", "DC conversion, transistors")


def overdrive_plot(folder):
    """Comparator delay against overdrive from the runs of `make comparator-curve`."""
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        run = ROOT / "build/signoff" / f"comparator_overdrive_{corner}"
        values = figures(run, "comparator_overdrive", corner)
        points = [(values.get(f"overdrive_mv_{n}"), values.get(f"delay_ns_{n}")) for n in range(7)]
        if any(None in point for point in points):
            sys.exit(f"make_results: no delay curve at {corner}; run `make comparator-curve` first")
        axis.semilogx(*zip(*points), marker="o", label=corner)
    axis.axhline(20, color="grey", linestyle="--", linewidth=0.8)
    finish(figure, axis, folder / "comparator_delay.png", "overdrive at the top plates (mV)",
           "delay from the latch clock (ns)", "Comparator delay, extracted core")


def energy_plot(folder):
    """Reference energy of both modes by corner from the runs of `make energy`."""
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    energies = {0: [], 1: []}
    for corner in CORNERS:
        run = ROOT / "build/signoff" / f"energy_{corner}"
        values = figures(run, "energy", corner)
        if "mode0_cu" not in values or "mode1_cu" not in values:
            sys.exit(f"make_results: no energy figures at {corner}; run `make energy` first")
        energies[0].append(values["mode0_cu"])
        energies[1].append(values["mode1_cu"])
    place = np.arange(len(CORNERS))
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.bar(place - 0.2, energies[0], 0.4, label="mode 0")
    axis.bar(place + 0.2, energies[1], 0.4, label="mode 1, vcm divider included")
    for index, (conventional, merged) in enumerate(zip(energies[0], energies[1])):
        axis.text(index + 0.2, merged, f"{merged / conventional:.3f}", ha="center", va="bottom", fontsize=7)
    axis.axhline(1365, color="grey", linestyle="--", linewidth=0.8, label="ideal, mode 0")
    axis.set_xticks(place, CORNERS)
    finish(figure, axis, folder / "reference_energy.png", "corner", "Cu VREF^2 a conversion",
           "Reference energy, mean of eight DC inputs")


def worst_dnl_sample(run):
    """Folder of the model_dnl sample at ss_cold with the largest DNL."""
    worst, folder, count = None, None, 0
    for path in sorted((run / "spec" / "model_dnl").glob("ss_cold_sample_*")):
        values = {name: float(value) for name, value in
                  FIGURE.findall((path / "command.log").read_text(errors="replace"))}
        if "worst_dnl_lsb" not in values:
            sys.exit(f"make_results: {path} printed no worst_dnl_lsb")
        count += 1
        if worst is None or abs(values["worst_dnl_lsb"]) > worst:
            worst, folder = abs(values["worst_dnl_lsb"]), path
    if folder is None:
        sys.exit("make_results: the run has no model_dnl samples at ss_cold")
    return folder, count


def model_plots(run, folder):
    """DNL, INL and spectrum of the model at ss_cold, and model against transistor SNDR."""
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # DNL and INL of the worst sample
    sample, count = worst_dnl_sample(run)
    result = linearity.from_ramp(linearity.read_codes(sample / "ramp_codes.txt"))
    codes = np.arange(1, 1 + len(result.dnl))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 4), dpi=100, sharex=True)
    upper.plot(codes, result.dnl, linewidth=0.6, label=f"DNL, {sample.name}")
    lower.plot(codes, result.inl, linewidth=0.6, color="tab:orange", label="INL")
    upper.set_ylabel("DNL (LSB)")
    upper.grid(True, alpha=0.3)
    upper.legend(fontsize=8)
    upper.set_title(f"Model, ss_cold, worst DNL of {count} mismatch samples")
    finish(figure, lower, folder / "model_linearity.png", "code", "INL (LSB)", "")

    # spectrum of the 4096-point sine
    record = run / "spec" / "model_sndr" / "ss_cold" / "sine4096_codes.txt"
    values = np.array(linearity.read_codes(record), dtype=float)
    cycles = 1967
    result = spectrum.analyse(values, cycles)
    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    power[1:] *= 2
    level = 10 * np.log10(np.maximum(power, 1e-30) / power[cycles])
    frequency = np.arange(len(power)) * 500 / len(values)
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(frequency[1:], level[1:], linewidth=0.5,
              label=f"SNDR {result.sndr_db:.1f} dB, SFDR {result.sfdr_db:.1f} dB")
    axis.set_ylim(-130, 5)
    finish(figure, axis, folder / "model_spectrum.png", "frequency (kHz)", "dBc",
           "Model, ss_cold, 4096 points, -1 dBFS at 240 kHz")

    # model against transistors by corner, 64-point record
    model, noisy, transistor, merged = [], [], [], []
    for corner in CORNERS:
        model_log = ROOT / "build/signoff" / f"model_sine_{corner}" / "spec" / "model_sndr" / corner / "command.log"
        sine_logs = [ROOT / "build/signoff" / f"sine_mode{mode}_{corner}" / "spec" / "sine"
                     / f"{corner}_mode_{mode}.0" / "post.log" for mode in (0, 1)]
        for path in (model_log, *sine_logs):
            if not path.exists():
                sys.exit(f"make_results: no {path}; run `make model-sine` and `make sine` first")
        model.append(dict(FIGURE.findall(model_log.read_text()))["sndr64_noiseless_db"])
        noisy.append(dict(FIGURE.findall(model_log.read_text()))["sndr_db"])
        transistor.append(dict(FIGURE.findall(sine_logs[0].read_text()))["sndr_db"])
        merged.append(dict(FIGURE.findall(sine_logs[1].read_text()))["sndr_db"])
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    axis.plot(CORNERS, [float(value) for value in transistor], marker="o", label="transistors, extracted comparator")
    axis.plot(CORNERS, [float(value) for value in merged], marker="o", linestyle=":",
              label="transistors, mode 1")
    axis.plot(CORNERS, [float(value) for value in model], marker="s", label="model, no noise")
    axis.plot(CORNERS, [float(value) for value in noisy], marker="^",
              label="model, 4096 points with noise estimates")
    axis.axhline(56, color="grey", linestyle="--", linewidth=0.8)
    axis.set_ylim(54, 63)
    finish(figure, axis, folder / "model_against_transistors.png", "corner", "SNDR (dB)",
           "Sine at -1 dBFS, 64 points at 242 kHz")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=ROOT / "build/signoff/backstay_sar")
    parser.add_argument("--leaf-runs", type=Path, default=ROOT / "build/signoff",
                        help="folder holding the run of each drawn leaf's configuration")
    parser.add_argument("--label", default="the last `signoff run signoff/backstay_sar.toml`",
                        help="the run, as the generated page names it")
    arguments = parser.parse_args()
    report_path = arguments.run / "report.json"
    print(f"make_results: reading {report_path}")
    if not report_path.exists():
        sys.exit("make_results: no report; run `make signoff` first")
    report = json.loads(report_path.read_text())
    leaves = {}
    for name in LEAVES:
        leaf_path = arguments.leaf_runs / name / "report.json"
        print(f"make_results: reading {leaf_path}")
        if not leaf_path.exists():
            sys.exit(f"make_results: no report of {name}; run `make signoff` first")
        leaves[name] = json.loads(leaf_path.read_text())
    (ROOT / "doc/results.md").write_text(tables(arguments.run, report, leaves, arguments.label))
    print("make_results: wrote doc/results.md")
    write_datasheet(arguments.run, report, arguments.label)
    print("make_results: wrote the table of rows in doc/datasheet.md")
    plots(arguments.run, ROOT / "doc/plots")
    print("make_results: wrote doc/plots/sampler_ron.png and doc/plots/conversion_error.png")
    overdrive_plot(ROOT / "doc/plots")
    print("make_results: wrote doc/plots/comparator_delay.png")
    energy_plot(ROOT / "doc/plots")
    print("make_results: wrote doc/plots/reference_energy.png")
    model_plots(arguments.run, ROOT / "doc/plots")
    print("make_results: wrote doc/plots/model_linearity.png, model_spectrum.png and model_against_transistors.png")


if __name__ == "__main__":
    main()
