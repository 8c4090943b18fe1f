"""Controller flow report."""

import argparse
import math
import re
import sys
from pathlib import Path

ROUTE_DONE = "Complete detail routing"
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
DRC_ENTRY = re.compile(r"^violation type: ", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.")
WORST_SLACK = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
MISSING_INPUT_DELAY = re.compile(r"^Warning: There (?:is|are) \d+ input ports? missing set_input_delay\.$")
LATCH_WARNING = re.compile(r"^Warning: There (?:is|are) \d+ (?:unclocked register/latch pins?|unconstrained endpoints?)\.$")
STA_WARNING = re.compile(r"^Warning: ")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such report")
    return path.read_text(errors="replace")


def route_violations(log_path, report_path):
    """Violations left by the detailed router, from its log and its DRC report."""
    log = read(log_path)
    if ROUTE_DONE not in log:
        raise ValueError(f"{log_path}: detailed routing did not complete")
    counts = ROUTE_COUNT.findall(log)
    if not counts:
        raise ValueError(f"{log_path}: no violation count")
    logged = int(counts[-1])

    # check the count against the entries of the final report
    listed = len(DRC_ENTRY.findall(read(report_path)))
    if listed != logged:
        raise ValueError(f"{report_path}: {listed} violations listed, the log gives {logged}")
    return logged


def antenna_violations(text, name):
    """Nets that break the antenna rule, from one check_antennas run."""
    counts = ANTENNA_NETS.findall(text)
    if len(counts) != 1:
        raise ValueError(f"{name}: expected one antenna count, found {len(counts)}")
    return int(counts[0])


def listed_after(lines, index):
    """The names that follow a check_setup warning, one per indented line."""
    names = []
    for following in lines[index + 1:]:
        if not following.startswith(" "):
            break
        names.append(following.strip())
    return names


def setup_warnings(text, name, asynchronous, latches=()):
    """Reject check_setup warnings, except those that the design has on purpose.

    An input that is asynchronous by design may have no input delay, and a latch
    named in latches may have an unclocked gate and an unconstrained data pin.
    """
    lines = text.splitlines()
    for index, line in enumerate(lines):
        if not STA_WARNING.match(line):
            continue
        if MISSING_INPUT_DELAY.match(line):
            ports = listed_after(lines, index)
            unexpected = sorted(set(ports) - set(asynchronous))
            if unexpected or not ports:
                raise ValueError(f"{name}: input without a delay: {', '.join(unexpected) or 'none listed'}")
        elif LATCH_WARNING.match(line):
            pins = listed_after(lines, index)
            unexpected = sorted(pin for pin in pins if pin.rpartition("/")[0] not in latches)
            if unexpected or not pins:
                raise ValueError(f"{name}: {line.removeprefix('Warning: ')} {', '.join(unexpected) or 'none listed'}")
        else:
            raise ValueError(f"{name}: {line}")


def worst_slacks(text, name):
    """Worst setup and hold slack in ns from report_worst_slack."""
    found = {}
    for side, value in WORST_SLACK.findall(text):
        if side in found:
            raise ValueError(f"{name}: worst slack {side} given twice")
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"{name}: worst slack {side} is {value!r}") from None
        if not math.isfinite(number):
            raise ValueError(f"{name}: worst slack {side} is {value}, so no path is timed")
        found[side] = number
    for side in ("max", "min"):
        if side not in found:
            raise ValueError(f"{name}: no worst slack {side}")
    return found["max"], found["min"]


def summarise(route_log, drc_report, corners, asynchronous=(), latches=()):
    """Figures of the run; corners maps each corner's name to its timing log."""
    if not corners:
        raise ValueError("no corner timed")
    drc = route_violations(route_log, drc_report)
    figures = {"drc_violations": drc}
    antenna = 0
    setup = {}
    hold = {}
    for corner, path in corners.items():
        text = read(path)
        setup_warnings(text, path, asynchronous, latches)
        antenna = max(antenna, antenna_violations(text, path))
        setup[corner], hold[corner] = worst_slacks(text, path)
        figures[f"setup_slack_{corner}_ns"] = setup[corner]
        figures[f"hold_slack_{corner}_ns"] = hold[corner]
    figures["antenna_violations"] = antenna
    figures["route_violations"] = drc + antenna
    figures["setup_slack_ns"] = min(setup.values())
    figures["hold_slack_ns"] = min(hold.values())
    return figures


def format_figures(figures):
    return "\n".join(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}"
                     for name, value in figures.items())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--drc-report", required=True)
    parser.add_argument("--corner", action="append", default=[], metavar="NAME=LOG")
    parser.add_argument("--asynchronous", action="append", default=[], metavar="PORT")
    parser.add_argument("--latch", action="append", default=[], metavar="INSTANCE")
    arguments = parser.parse_args(argv)

    try:
        corners = {}
        for entry in arguments.corner:
            name, equals, path = entry.partition("=")
            if not equals or not name or not path:
                raise ValueError(f"corner {entry!r} is not NAME=LOG")
            corners[name] = path
        figures = summarise(arguments.route_log, arguments.drc_report, corners, arguments.asynchronous,
                            arguments.latch)
    except ValueError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    print(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
