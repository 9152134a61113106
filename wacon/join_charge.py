"""Sampled top-plate charge against its straight-line fit, over the whole input range.

After each sample the joined top plate is returned to vcm through a bench switch, and the charge
that flows is the one that the conversion must account for at every threshold, where the top plates
sit at vcm with the preamplifier balanced."""

import sys

from . import ngspice, stimulus
from .bench import Run, supplies
from .core import input_sources
from .weights import FULL_SCALE

POINTS = 9
FRAME = 400e-9
TRACK = 230e-9
CLOSE = 20e-9
OPEN = 100e-9


def levels():
    return [FULL_SCALE * (2 * index / (POINTS - 1) - 1) for index in range(POINTS)]


def core_ports():
    return " ".join(["sample", "ladder_rst", "cmp_clk", *stimulus.dac_lines(), "cmp"])


def deck(run):
    lines = stimulus.core_lines()
    probe = stimulus.Lines({"probe": 0})
    windows = []
    for index in range(POINTS):
        start = index * FRAME + 20e-9
        lines.set(start, {"sample": 1})
        lines.set(start + TRACK - 25e-9, {"ladder_rst": 0})
        held = start + TRACK
        lines.set(held, {"sample": 0})
        probe.set(held + CLOSE, {"probe": 1})
        probe.set(held + OPEN, {"probe": 0})
        windows.append((held + CLOSE - 5e-9, held + OPEN - 5e-9))
        lines.set(held + OPEN + 20e-9, {"ladder_rst": 1})
    inputs = [(index * FRAME + 5e-9 if index else 0.0, level) for index, level in enumerate(levels())]
    cards = ["join charge", *run.includes("wl_adc"), f"xadc vinp vinn vrefp vrefn vcm vdda vddd 0 {core_ports()} wl_adc",
             *supplies(), *input_sources(inputs), *lines.sources(), *probe.sources(),
             "* bench switches that return each top plate to vcm, through its own ammeter",
             "vqp qp vcm 0", "vqn qn vcm 0",
             "xprobe_n probe 0 0 vddd vddd probe_n sky130_fd_sc_hd__inv_1",
             *(f"xq{side}n xadc.top{side} probe q{side} 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58"
               for side in "pn"),
             *(f"xq{side}p xadc.top{side} probe_n q{side} vddd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58"
               for side in "pn"),
             f".tran 0.1n {POINTS * FRAME:.6g}"]
    for index, (begin, end) in enumerate(windows):
        cards += [f".meas tran p{index} integ i(vqp) from={begin:.6g} to={end:.6g}",
                  f".meas tran n{index} integ i(vqn) from={begin:.6g} to={end:.6g}"]
    return "\n".join(cards + [".end", ""])


def residue(inputs, outputs):
    """Largest distance of the outputs from their least-squares line."""
    count = len(inputs)
    if count != len(outputs) or count < 3:
        raise ValueError("a fit needs three or more pairs")
    mean_x, mean_y = sum(inputs) / count, sum(outputs) / count
    spread = sum((x - mean_x) ** 2 for x in inputs)
    if spread == 0:
        raise ValueError("the inputs are all equal")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(inputs, outputs)) / spread
    return max(abs(y - mean_y - slope * (x - mean_x)) for x, y in zip(inputs, outputs))


def main():
    run = Run()
    path = run.folder / "join_charge.sp"
    path.write_text(deck(run))
    found = ngspice.values(ngspice.run(path))
    charge_p = ngspice.need(found, [f"p{index}" for index in range(POINTS)], path)
    charge_n = ngspice.need(found, [f"n{index}" for index in range(POINTS)], path)
    side = [level / 2 for level in levels()]
    for volts, one, other in zip(side, charge_p, charge_n):
        print(f"input {2 * volts:+.3f} V: {one * 1e15:+.3f} fC on p, {other * 1e15:+.3f} fC on n")
    worst = max(residue(side, charge_p), residue([-x for x in side], charge_n))
    print(f"join_residue_fc = {worst * 1e15:.6g}")


if __name__ == "__main__":
    sys.exit(main())
