"""Figures of a command bench over the mismatch samples of a signoff sim run."""

import argparse
import re
import statistics
import sys
from pathlib import Path

from . import ngspice

SAMPLE = re.compile(r"_sample_(\d+)$")
SEED = re.compile(r"^\s*\.option\s+seed\s*=\s*(\d+)\s*$", re.I | re.M)
CONVERTER_FIGURES = ["code_error_lsb", "dac_range_v", "offset_mv", "offset_conversion_mv"]


class SpreadError(ngspice.SimulationError):
    pass


def read_figures(log, names):
    """The last value printed under each name in a command bench's log."""
    log = Path(log)
    if not log.is_file():
        raise SpreadError(f"{log}: no such file")
    try:
        return ngspice.need(ngspice.values(log.read_text(errors="replace")), names, log)
    except ngspice.SimulationError as error:
        raise SpreadError(str(error)) from None


def read_figure(log, name):
    return read_figures(log, [name])[0]


def sample_values(folder, bench, name, corner, samples):
    """Seed number and value of every sample at one corner; a missing sample fails."""
    return [(seed, read_figure(Path(folder) / "spec" / bench / f"{corner}_sample_{seed}" / "command.log", name))
            for seed in range(1, samples + 1)]


def summary(values):
    """Mean, standard deviation (n - 1), least and greatest of the values."""
    if len(values) < 2:
        raise SpreadError(f"a spread needs two or more values, not {len(values)}")
    if not all(isinstance(value, (int, float)) and value == value and abs(value) != float("inf") for value in values):
        raise SpreadError("a value is not a finite number")
    return {"mean": statistics.fmean(values), "sigma": statistics.stdev(values), "min": min(values), "max": max(values)}


def three_sigma_low(values):
    """The mean less three standard deviations, the lowest figure that a part three sigma out reaches."""
    figures = summary(values)
    return figures["mean"] - 3 * figures["sigma"]


def corner_table(name, unit, corners):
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


def samples(folder):
    """(sample, run folder) of every mismatch run under a bench's folder, in sample order."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SpreadError(f"{folder}: no such folder")
    found = sorted((int(match[1]), path) for path in folder.iterdir() if path.is_dir() and (match := SAMPLE.search(path.name)))
    if not found:
        raise SpreadError(f"{folder}: no mismatch sample")
    return found


def read_sample(run, names):
    """(seed, figures in the order of names) of one run folder."""
    header, log = run / "header.spice", run / "command.log"
    for path in (header, log):
        if not path.is_file():
            raise SpreadError(f"{path}: no such file")
    seeds = SEED.findall(header.read_text(errors="replace"))
    if len(seeds) != 1:
        raise SpreadError(f"{header}: {len(seeds)} seed options")
    return int(seeds[0]), read_figures(log, names)


def sample_table(folder, names=CONVERTER_FIGURES):
    """One line a mismatch sample: its number, its seed and the named figures."""
    lines = ["sample  seed  " + "  ".join(names)]
    for sample, run in samples(folder):
        seed, values = read_sample(run, names)
        lines.append(f"{sample:6d}  {seed:4d}  " + "  ".join(f"{value:>{len(name)}.4f}" for name, value in zip(names, values)))
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    views = parser.add_subparsers(dest="view", required=True)
    corners = views.add_parser("corners", help="mean, sigma, least and greatest of one figure at each corner")
    corners.add_argument("folder", help="the --out folder of signoff sim")
    corners.add_argument("bench")
    corners.add_argument("figure")
    corners.add_argument("--corners", nargs="+", required=True)
    corners.add_argument("--samples", type=int, required=True)
    corners.add_argument("--unit", default="mV")
    corners.add_argument("--floor", type=float, help="fail where the mean less three sigma lies below this")
    table = views.add_parser("samples", help="the converter's figures, one line a sample")
    table.add_argument("folder", help="the bench's folder under spec/ of a signoff sim run")
    args = parser.parse_args(argv)
    try:
        if args.view == "corners":
            found = {corner: sample_values(args.folder, args.bench, args.figure, corner, args.samples) for corner in args.corners}
            print(corner_table(args.figure, args.unit, found), end="")
            if args.floor is not None:
                missed = []
                for corner, values in found.items():
                    low = three_sigma_low([value for _, value in values])
                    verdict = "met" if low >= args.floor else "missed"
                    print(f"\n{corner}: mean less three sigma {low:.4f} {args.unit} against {args.floor:g} {args.unit}, {verdict}")
                    if low < args.floor:
                        missed.append(corner)
                if missed:
                    return 1
        else:
            print(sample_table(args.folder))
    except SpreadError as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
