"""Spread of one figure over the mismatch samples of a signoff sim run, corner by corner."""

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from .ngspice import NUMBER


class SpreadError(Exception):
    pass


def read_figure(log, name):
    """The last value printed as 'name = number' in a command bench's log."""
    log = Path(log)
    if not log.is_file():
        raise SpreadError(f"{log}: no such file")
    pattern = re.compile(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$")
    found = None
    for line in log.read_text(errors="replace").splitlines():
        match = pattern.match(line)
        if match:
            found = match[1]
    if found is None:
        raise SpreadError(f"{log}: no value for {name}")
    if not re.fullmatch(NUMBER, found) or not math.isfinite(float(found)):
        raise SpreadError(f"{log}: {name} = {found} is not a number")
    return float(found)


def sample_values(folder, bench, name, corner, samples):
    """Seed number and value of every sample at one corner; a missing sample fails."""
    return [(seed, read_figure(Path(folder) / "spec" / bench / f"{corner}_sample_{seed}" / "command.log", name))
            for seed in range(1, samples + 1)]


def summary(values):
    """Mean, standard deviation (n - 1), least and greatest of the values."""
    if len(values) < 2:
        raise SpreadError(f"a spread needs two or more values, not {len(values)}")
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise SpreadError("a value is not a finite number")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "min": min(values), "max": max(values)}


def table(name, unit, corners):
    """Markdown tables of the summary and of every sample, one column a corner."""
    figures = {corner: summary([value for _, value in values]) for corner, values in corners.items()}
    lines = [f"| {name} ({unit}) | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    for key in ("mean", "sigma", "min", "max"):
        lines.append(f"| {key} | " + " | ".join(f"{figures[corner][key]:.3f}" for corner in corners) + " |")
    lines += ["", "| seed | " + " | ".join(corners) + " |", "|---|" + "---|" * len(corners)]
    columns = [dict(values) for values in corners.values()]
    for seed in sorted(set().union(*columns)):
        lines.append(f"| {seed} | " + " | ".join(f"{column[seed]:.3f}" if seed in column else "" for column in columns) + " |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", help="the --out folder of signoff sim")
    parser.add_argument("bench")
    parser.add_argument("figure")
    parser.add_argument("--corners", nargs="+", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--unit", default="mV")
    args = parser.parse_args(argv)
    try:
        corners = {corner: sample_values(args.folder, args.bench, args.figure, corner, args.samples) for corner in args.corners}
        print(table(args.figure, args.unit, corners), end="")
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
