"""Reset test of the control logic in Icarus: unknown outputs and ordering failures after each release."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "wl_sar.sv"
TESTBENCH = ROOT / "tests" / "logic" / "wl_sar_reset_tb.sv"
TOP = "wl_sar_reset_tb"
RELEASES = 2

# counts that make up unknown_outputs
FAILURES = ["unknown_bits", "hold_failures", "start_failures", "early_valid", "late_valid"]
REPORT = ["edges_checked", "releases", *FAILURES]


class ReportError(RuntimeError):
    pass


def parse(text):
    """The testbench's counts. A missing, repeated or garbled count raises ReportError."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(\w+) = (.*?)\s*", line)
        if not match or match[1] not in REPORT:
            continue
        if match[1] in found:
            raise ReportError(f"{match[1]} is reported twice")
        if not re.fullmatch(r"\d+", match[2]):
            raise ReportError(f"{match[1]} is not a count: {match[2]!r}")
        found[match[1]] = int(match[2])
    missing = [name for name in REPORT if name not in found]
    if missing:
        raise ReportError(f"the testbench did not report {', '.join(missing)}")
    if found["edges_checked"] == 0:
        raise ReportError("the testbench checked no clock edge")
    if found["releases"] != RELEASES:
        raise ReportError(f"the testbench released reset {found['releases']} times, not {RELEASES}")
    return found


def figures(counts):
    return {"unknown_outputs": sum(counts[name] for name in FAILURES), **{name: counts[name] for name in REPORT}}


def cell_models():
    if "PDK_ROOT" not in os.environ:
        raise ReportError("PDK_ROOT is not set, so the kit's cell models cannot be found")
    folder = Path(os.environ["PDK_ROOT"]) / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
    return ["-DFUNCTIONAL", "-DUNIT_DELAY=#1", folder / "primitives.v", folder / "sky130_fd_sc_hd.v"]


def simulate(folder, netlist=None, vcd=None):
    """Compile and run the testbench in folder, on the RTL or on a netlist of kit cells, and return what it printed."""
    program = folder / f"{TOP}.vvp"
    log = folder / f"{TOP}.log"
    design = [RTL] if netlist is None else [*cell_models(), netlist]
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-s", TOP, "-o", program, *design, TESTBENCH],
                              capture_output=True, text=True)
    (folder / "iverilog.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise ReportError(f"iverilog exited with {compiled.returncode}; see {folder / 'iverilog.log'}")
    plusargs = [] if vcd is None else [f"+vcd={vcd}"]
    done = subprocess.run(["vvp", "-n", program, *plusargs], capture_output=True, text=True, cwd=folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ReportError(f"vvp exited with {done.returncode}; see {log}")
    return done.stdout


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="a netlist of sky130_fd_sc_hd cells in place of the RTL")
    parser.add_argument("--vcd", type=Path, help="also dump whole frames of steady conversion here")
    args = parser.parse_args()
    folder = args.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        raise SystemExit("SIGNOFF_DIR is not set and no --folder was given")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = args.netlist.resolve() if args.netlist else None
    vcd = args.vcd.resolve() if args.vcd else None
    try:
        counts = parse(simulate(folder, netlist, vcd))
    except (ReportError, OSError) as error:
        raise SystemExit(f"reset test failed to run: {error}")
    for name, value in figures(counts).items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    sys.exit(main())
