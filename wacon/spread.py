"""The converter bench's figures in each mismatch sample of a signoff run, one line a sample."""

import re
import sys
from pathlib import Path

from . import ngspice

FIGURES = ["code_error_lsb", "dac_range_v", "offset_mv", "offset_conversion_mv"]
SAMPLE = re.compile(r"_sample_(\d+)$")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.I | re.M)


def samples(folder):
    """(sample, run folder) of every mismatch run under folder, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ngspice.SimulationError(f"{folder}: no such folder")
    found = sorted((int(match[1]), path) for path in folder.iterdir() if path.is_dir() and (match := SAMPLE.search(path.name)))
    if not found:
        raise ngspice.SimulationError(f"{folder}: no mismatch sample")
    return found


def read_sample(run):
    """(seed, figures in the order of FIGURES) of one run folder."""
    header, log = run / "header.spice", run / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise ngspice.SimulationError(f"{path}: no such file")
    seeds = SEED.findall(header.read_text(errors="replace"))
    if len(seeds) != 1:
        raise ngspice.SimulationError(f"{header}: {len(seeds)} seed options")
    return int(seeds[0]), ngspice.need(ngspice.values(log.read_text(errors="replace")), FIGURES, log)


def table(folder):
    lines = ["sample  seed  " + "  ".join(FIGURES)]
    for sample, run in samples(folder):
        seed, values = read_sample(run)
        lines.append(f"{sample:6d}  {seed:4d}  " + "  ".join(f"{value:>{len(name)}.4f}" for name, value in zip(FIGURES, values)))
    return "\n".join(lines)


def main(argv=sys.argv[1:]):
    if len(argv) != 1:
        print("usage: python3 -m wacon.spread FOLDER", file=sys.stderr)
        return 2
    try:
        print(table(argv[0]))
    except ngspice.SimulationError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
