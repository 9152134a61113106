"""Power of the routed control logic at the typical corner, with switching activity from a VCD."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "flow" / "wl_sar"
LIBERTY = "sky130_fd_sc_hd__tt_025C_1v80.lib"
NUMBER = r"-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"
TOTAL = re.compile(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\b", re.M)
SECTION = re.compile(r"^=== (\w+) ===$", re.M)
ANNOTATION = re.compile(r"^(vcd|unannotated)\s+(\d+)\s*$", re.M)


class PowerError(RuntimeError):
    pass


def power(text):
    """{'internal', 'switching', 'leakage', 'total'} in watts, from the Total row of report_power."""
    marks = list(SECTION.finditer(text))
    if [mark[1] for mark in marks] != ["power", "end"]:
        raise PowerError("the power report is cut short or out of order")
    rows = TOTAL.findall(text[marks[0].end():marks[1].start()])
    if len(rows) != 1:
        raise PowerError("the power report has no single Total row")
    internal, switching, leakage, total = map(float, rows[0])
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-15:
        raise PowerError("the power report's parts do not add up to its total")
    return {"internal": internal, "switching": switching, "leakage": leakage, "total": total}


def annotation(text):
    """(pins annotated from the VCD, pins left to the timer's own estimate)."""
    found = dict(ANNOTATION.findall(text))
    if set(found) != {"vcd", "unannotated"}:
        raise PowerError("the power run did not report its activity annotation")
    return int(found["vcd"]), int(found["unannotated"])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--results", type=Path, required=True, help="the flow's results folder")
    parser.add_argument("--vcd", type=Path, required=True)
    parser.add_argument("--scope", required=True, help="the instance of wl_sar in the VCD, as top/instance")
    parser.add_argument("--log", type=Path, required=True)
    args = parser.parse_args()
    for path in (args.results / "6_final.odb", args.results / "6_final.spef", args.vcd):
        if not path.is_file():
            raise SystemExit(f"missing {path}")
    if "PDK_ROOT" not in os.environ:
        raise SystemExit("PDK_ROOT is not set")
    liberty = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib" / LIBERTY
    environment = os.environ | {"WACON_LIBERTY": str(liberty), "WACON_RESULTS": str(args.results.resolve()),
                                "WACON_SDC": str(DESIGN / "constraint.sdc"), "WACON_VCD": str(args.vcd.resolve()),
                                "WACON_SCOPE": args.scope}
    args.log.parent.mkdir(parents=True, exist_ok=True)
    with open(args.log, "w") as stream:
        done = subprocess.run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", DESIGN / "power.tcl"],
                              stdout=stream, stderr=subprocess.STDOUT, env=environment)
    text = args.log.read_text()
    try:
        if done.returncode != 0 or re.search(r"^\[ERROR", text, re.M):
            raise PowerError(f"openroad exited with {done.returncode}")
        found = power(text)
        annotated, estimated = annotation(text)
    except PowerError as error:
        raise SystemExit(f"logic power failed: {error}; see {args.log}")
    if annotated == 0:
        raise SystemExit(f"no pin of {args.scope} was found in {args.vcd}")
    for name in ("total", "internal", "switching", "leakage"):
        print(f"{name}_power_uw = {found[name] * 1e6:.4g}")
    print(f"pins_from_vcd = {annotated}")
    print(f"pins_estimated = {estimated}")


if __name__ == "__main__":
    sys.exit(main())
