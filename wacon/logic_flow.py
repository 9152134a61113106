"""The control logic through the kit's OpenROAD flow, then timed at the slow and fast corners on the routed layout."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "wl_sar"
CORES = 2
# the slowest and fastest Liberty of the kit
LIBERTY = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack\s+\((?:MET|VIOLATED)\)\s*$", re.M)
SECTION = re.compile(r"^=== (\w+) ===$", re.M)
MARGIN = re.compile(r"^strobe_gate_margin = (-?\d+(?:\.\d+)?)$", re.M)


class FlowError(RuntimeError):
    pass


def results_folder(work):
    return work / "results" / "sky130hd" / "wl_sar" / "base"


def reports_folder(work):
    return work / "reports" / "sky130hd" / "wl_sar" / "base"


def timing(text):
    """{'setup', 'hold', 'strobe_gate'} in ns from timing.tcl's report: the worst slack of every path printed
    in each section, and the margin of the gate behind cmp_clk."""
    marks = list(SECTION.finditer(text))
    if [mark[1] for mark in marks] != ["setup", "hold", "end"]:
        raise FlowError("the timing report is cut short or out of order")
    found = {}
    for mark, following in zip(marks, marks[1:]):
        section = text[mark.end():following.start()]
        slacks = [float(value) for value in SLACK.findall(section)]
        if not slacks:
            raise FlowError(f"the timing report has no {mark[1]} path")
        found[mark[1]] = min(slacks)
    margins = MARGIN.findall(text[marks[-1].end():])
    if len(margins) != 1:
        raise FlowError("the timing report gives no single margin for the strobe gate")
    found["strobe_gate"] = float(margins[0])
    return found


def drc_violations(text):
    """Violations listed in a detailed-route DRC report."""
    return len(re.findall(r"^\s*violation type:", text, re.M))


def route_violations(work):
    """Violations left after detailed routing. The router writes its report at each end, an empty one when clean."""
    report = reports_folder(work) / "5_route_drc.rpt"
    log = work / "logs" / "sky130hd" / "wl_sar" / "base" / "5_2_route.log"
    if not report.is_file() or not log.is_file():
        raise FlowError(f"no detailed-route report or log in {work}")
    counts = re.findall(r"Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"{log} gives no count of violations")
    listed = drc_violations(report.read_text())
    if listed != int(counts[-1]):
        raise FlowError(f"{report} lists {listed} violations and the router's last count is {counts[-1]}")
    return listed


def run_flow(work):
    """ORFS from synthesis to its final report, with every output under work."""
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    command = ["make", "-f", Path(os.environ["FLOW_HOME"]) / "Makefile", f"DESIGN_CONFIG={DESIGN / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish"]
    with open(work / "flow.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT,
                              env=os.environ | {"TMPDIR": "/tmp"})
    if done.returncode != 0:
        raise FlowError(f"the flow exited with {done.returncode}; see {work / 'flow.log'}")
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (results_folder(work) / name).is_file():
            raise FlowError(f"the flow left no {name} in {results_folder(work)}")


def time_corner(work, corner):
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY[corner]
    log = work / f"timing_{corner}.log"
    environment = os.environ | {"WACON_LIBERTY": str(liberty), "WACON_RESULTS": str(results_folder(work)),
                                "WACON_SDC": str(DESIGN / "constraint.sdc")}
    with open(log, "w") as stream:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", DESIGN / "timing.tcl"],
                              cwd=work, stdout=stream, stderr=subprocess.STDOUT, env=environment)
    text = log.read_text()
    if done.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
        raise FlowError(f"timing at the {corner} corner failed; see {log}")
    return timing(text)


def main():
    missing = [name for name in ("SIGNOFF_DIR", "FLOW_HOME", "PDK_ROOT") if name not in os.environ]
    if missing:
        raise SystemExit(f"logic flow cannot run: {', '.join(missing)} not set")
    work = (Path(os.environ["SIGNOFF_DIR"]) / "orfs").resolve()
    try:
        run_flow(work)
        figures = {"route_violations": route_violations(work)}
        for corner in LIBERTY:
            found = time_corner(work, corner)
            figures[f"setup_slack_{corner}_ns"] = found["setup"]
            figures[f"hold_slack_{corner}_ns"] = found["hold"]
            figures[f"strobe_gate_margin_{corner}_ns"] = found["strobe_gate"]
    except (FlowError, OSError) as error:
        raise SystemExit(f"logic flow failed: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    sys.exit(main())
