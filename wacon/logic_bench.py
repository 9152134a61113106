"""Self-checking testbench of the control logic, in Icarus around the real-number model."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from . import weights
from .logic_reset import ReportError, cell_models

SOURCES = ["tests/logic/wl_sar_check_tb.sv", "model/wl_adc_model.sv", "rtl/wl_sar.sv"]
SCOPE = "wl_sar_check_tb.converter.logic_core"
FIRST_STEP = 0.531
RADIX = 1.887
SHOWN = 20

# noise off, so that the testbench can predict every decision
MODEL = {
    "r_source": 1000,
    "r_on": 170,
    "c_sampled": 7.1e-13,
    "temperature": 298.15,
    "gain": 0.975,
    "input_offset": 0,
    "comparator_noise": 2.5e-4,
    "ktc_on": 0,
    "comparator_on": 0,
    "ktc_seed": 1,
    "comparator_seed": 2,
}

REPORT = re.compile(r"^(failures|checks)\s*=\s*(.*?)\s*$")


class BenchError(RuntimeError):
    pass


def steps():
    return [FIRST_STEP / RADIX ** node for node in range(weights.NODES)]


def parameter_text():
    ladder = steps()
    lines = [f"{name} {value:.10g}" for name, value in MODEL.items()]
    lines += [f"step_one{node} {step:.10g}" for node, step in enumerate(ladder, 1)]
    lines += [f"step_zero{node} {step:.10g}" for node, step in enumerate(ladder, 1)]
    return "\n".join(lines) + "\n"


def pin_text():
    """Bring-up weights and offset of the same ladder, in Q10.4 steps."""
    ladder = steps()
    weight, offset = weights.bringup(ladder, ladder, MODEL["gain"], MODEL["input_offset"])
    weight_steps, offset_steps = weights.fixed(weight, offset)
    return " ".join(str(value) for value in weight_steps + [offset_steps]) + "\n"


def report(text):
    """(failures, checks) from the closing lines of the testbench's log."""
    found = {}
    for line in text.splitlines():
        match = REPORT.match(line.strip())
        if not match:
            continue
        name, value = match[1], match[2]
        if name in found:
            raise BenchError(f"more than one {name} line")
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"unreadable {name} line: {line.strip()!r}")
        found[name] = int(value)
    for name in ("failures", "checks"):
        if name not in found:
            raise BenchError(f"no {name} line in the log")
    if found["checks"] == 0:
        raise BenchError("the testbench made no check")
    return found["failures"], found["checks"]


def run_tool(command, folder, log):
    """Run one tool with its output in log, and return that output."""
    try:
        with open(log, "w") as handle:
            done = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    except OSError as error:
        raise BenchError(f"{command[0]}: {error}")
    text = log.read_text(errors="replace")
    if done.returncode:
        raise BenchError(f"{command[0]} ended with exit status {done.returncode}, see {log}")
    return text


def simulate(root, folder, netlist=None):
    parameters = folder / "logic_bench.parameters"
    pins = folder / "logic_bench.pins"
    program = folder / "logic_bench.vvp"
    vcd = folder / "logic_bench.vcd"
    parameters.write_text(parameter_text())
    pins.write_text(pin_text())
    for path in (program, vcd):
        path.unlink(missing_ok=True)

    sources = [str(root / source) for source in SOURCES]
    if netlist is not None:
        try:
            sources = [*map(str, cell_models()), *sources[:-1], str(netlist)]
        except ReportError as error:
            raise BenchError(str(error))
    run_tool(["iverilog", "-g2012", "-o", str(program), *sources], folder, folder / "compile.log")
    text = run_tool(["vvp", "-n", str(program), f"+parameters={parameters}", f"+pins={pins}", f"+vcd={vcd}"],
                    folder, folder / "logic_bench.log")
    failures, checks = report(text)
    if not vcd.is_file() or vcd.stat().st_size == 0:
        raise BenchError(f"no activity record in {vcd}")
    return text, failures, checks, vcd


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR)")
    parser.add_argument("--netlist", type=Path, help="a netlist of sky130_fd_sc_hd cells in place of the RTL")
    arguments = parser.parse_args(argv)
    folder = arguments.folder or (Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else None)
    if folder is None:
        raise SystemExit("not run by signoff: SIGNOFF_DIR is not set and no --folder was given")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    netlist = arguments.netlist.resolve() if arguments.netlist else None
    try:
        text, failures, checks, vcd = simulate(Path.cwd(), folder, netlist)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    misses = [line for line in text.splitlines() if line.startswith("miss ")]
    for line in misses[:SHOWN]:
        print(line)
    for line in text.splitlines():
        if line.startswith(("sums ", "activity ")):
            print(line)
    print(f"activity record: {vcd}, scope {SCOPE}")
    print(f"failures = {failures}")
    print(f"checks = {checks}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
