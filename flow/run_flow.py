"""Controller through the stock flow."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import flow_report  # noqa: E402

FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIB = PDK_ROOT / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
KIT_RC = PDK_ROOT / "sky130A/libs.tech/openlane"
THREADS = 2

# Each corner pairs the flow's Liberty with the kit's RC rules at the same end.
CORNERS = {
    "slow": (KIT_LIB / "sky130_fd_sc_hd__ss_n40C_1v40.lib", KIT_RC / "rules.openrcx.sky130A.max.calibre"),
    "fast": (KIT_LIB / "sky130_fd_sc_hd__ff_n40C_1v95.lib", KIT_RC / "rules.openrcx.sky130A.min.calibre"),
}
ASYNCHRONOUS = ["rst_n", "mode"]
# The mode latch is open only while rst_n is low, so its gate has no clock.
QUASI_STATIC_LATCHES = ["merged$_DLATCH_N_"]
STAGE = re.compile(r"^Running \S+, stage (\w+)|logs/\S+/(\d_\d_\w+)\.log")


def work_folder():
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    return ROOT / "build" / "flow"


def run_flow(work):
    """Synthesis to the final routed layout, one stage log at a time."""
    command = [
        "make", "-f", str(FLOW_HOME / "Makefile"),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}",
        "finish",
    ]
    print(f"flow: ORFS in {work}", flush=True)
    seen = set()
    with open(work / "make.log", "w") as log:
        process = subprocess.Popen(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        for line in process.stdout:
            log.write(line)
            match = STAGE.search(line)
            stage = match and (match[1] or match[2])
            if stage and stage not in seen:
                seen.add(stage)
                print(f"flow: {stage}", flush=True)
        status = process.wait()
    if status:
        tail = (work / "make.log").read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        raise RuntimeError(f"ORFS stopped with status {status}, see {work / 'make.log'}")


def run_timing(work, results):
    """OpenSTA on the routed layout, one corner a session."""
    logs = {}
    for corner, (liberty, rules) in CORNERS.items():
        print(f"flow: timing at {corner} ({liberty.name}, {rules.name})", flush=True)
        environment = os.environ | {
            "STA_CORNER": corner,
            "STA_LIBERTY": str(liberty),
            "STA_RC_RULES": str(rules),
            "STA_RESULTS": str(results),
            "STA_SDC": str(ROOT / "flow" / "sar_ctrl.sdc"),
            "STA_OUT": str(work),
        }
        logs[corner] = work / f"sta_{corner}.log"
        with open(logs[corner], "w") as log:
            status = subprocess.run(
                ["openroad", "-no_init", "-exit", "-threads", str(THREADS), str(ROOT / "flow" / "sta.tcl")],
                cwd=work, env=environment, stdout=log, stderr=subprocess.STDOUT,
            ).returncode
        if status:
            raise RuntimeError(f"OpenSTA stopped with status {status} at {corner}, see {logs[corner]}")
    return logs


def main():
    # start clean, since ORFS would otherwise keep stages that look up to date
    work = work_folder()
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    results = work / "results/sky130hd/sar_ctrl/base"
    reports = work / "reports/sky130hd/sar_ctrl/base"
    logs = work / "logs/sky130hd/sar_ctrl/base"

    try:
        run_flow(work)
        for name in ("6_final.odb", "6_final.gds"):
            if not (results / name).is_file():
                raise RuntimeError(f"ORFS finished without {results / name}")
        timing = run_timing(work, results)
        figures = flow_report.summarise(logs / "5_2_route.log", reports / "5_route_drc.rpt", timing,
                                         ASYNCHRONOUS, QUASI_STATIC_LATCHES)
    except (RuntimeError, ValueError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"flow: routed layout in {results / '6_final.gds'}", flush=True)
    print(flow_report.format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
