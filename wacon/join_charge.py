"""Sampled top-plate charge against its straight-line fit, over the whole input range.

After each sample the joined top plate is returned to vcm through a bench switch, and the charge
that flows is the one that the conversion must account for at every threshold, where the top plates
sit at vcm with the preamplifier balanced.

The charge is read as a voltage: the bench switch leads into the virtual ground of an ideal charge
amplifier, and the charge is the feedback capacitance times the change of its output. Integrating
the switch's current instead was wrong by up to 0.8 fC, because ngspice restarts its integration at
first order on every breakpoint, so the integral of a branch current is not the charge that moved."""

import sys

from . import ngspice, stimulus
from .bench import Run, supplies
from .core import core_instance, input_sources
from .weights import FULL_SCALE

POINTS = 9
FRAME = 400e-9
TRACK = 230e-9
CLOSE = 20e-9
OPEN = 100e-9
# the amplifier's feedback capacitor is released this long before the bench switch closes
RELEASE = 10e-9
FEEDBACK_FARADS = 1e-12
AMPLIFIER_GAIN = 1e5


def levels():
    return [FULL_SCALE * (2 * index / (POINTS - 1) - 1) for index in range(POINTS)]


def charge_amplifier(side, node, reset, reference="vcm"):
    """Ideal charge amplifier: node held at the reference, output out<side>.

    The charge that enters node while reset is low is -FEEDBACK_FARADS times the output's change."""
    return [f"e{side}amp out{side} {reference} {reference} {node} {AMPLIFIER_GAIN:g}",
            f"cf{side} {node} out{side} {FEEDBACK_FARADS:g}",
            f"s{side}reset {node} out{side} {reset} 0 feedback_reset"]


RESET_MODEL = ".model feedback_reset sw vt={vdd/2} vh=0.01 ron=1k roff=1e15"
# The default charge tolerance of 10 fC and reltol of 1e-3 let the sampler's turn-off err by tenths
# of a femtocoulomb, as large as the row. These agree with reltol 1e-5, trtol 1 within 0.005 fC.
TOLERANCES = ".options reltol=1e-4 chgtol=1e-17"


def charge_reads(name, side, begin, end):
    """Measure cards for the charge that entered the amplifier of one side between begin and end."""
    return [f".meas tran {name}_before find v(out{side}) at={begin:.6g}",
            f".meas tran {name}_after find v(out{side}) at={end:.6g}",
            f".meas tran {name} param='{-FEEDBACK_FARADS:g}*({name}_after-{name}_before)'"]


def deck(run):
    lines = stimulus.core_lines()
    probe = stimulus.Lines({"probe": 0, "reset": 1})
    windows = []
    for index in range(POINTS):
        start = index * FRAME + 20e-9
        lines.set(start, {"sample": 1})
        lines.set(start + TRACK - 25e-9, {"ladder_rst": 0})
        held = start + TRACK
        lines.set(held, {"sample": 0})
        probe.set(held + CLOSE - RELEASE, {"reset": 0})
        probe.set(held + CLOSE, {"probe": 1})
        probe.set(held + OPEN, {"probe": 0})
        probe.set(held + OPEN + RELEASE, {"reset": 1})
        windows.append((held + CLOSE - 5e-9, held + OPEN - 5e-9))
        lines.set(held + OPEN + 20e-9, {"ladder_rst": 1})
    inputs = [(index * FRAME + 5e-9 if index else 0.0, level) for index, level in enumerate(levels())]
    cards = ["join charge", *run.includes("wl_adc"), core_instance(),
             *supplies(), *input_sources(inputs), *lines.sources(), *probe.sources(),
             "* bench switches that return each top plate to vcm, into the virtual ground of a charge amplifier",
             *charge_amplifier("p", "qp", "reset"), *charge_amplifier("n", "qn", "reset"), RESET_MODEL,
             "* ideal, so that the bench adds no junction or channel charge of its own to the top plates",
             *(f"sq{side} xadc.top{side} q{side} probe 0 bench_switch" for side in "pn"),
             ".model bench_switch sw vt={vdd/2} vh=0.01 ron=100 roff=1e15",
             TOLERANCES, f".tran 0.1n {POINTS * FRAME:.6g}"]
    for index, (begin, end) in enumerate(windows):
        cards += charge_reads(f"p{index}", "p", begin, end) + charge_reads(f"n{index}", "n", begin, end)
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
    # what the comparator sees: half the difference of the two sides, against the input a side
    differential = [(one - other) / 2 for one, other in zip(charge_p, charge_n)]
    print(f"join_residue_differential_fc = {residue(side, differential) * 1e15:.6g}")


if __name__ == "__main__":
    sys.exit(main())
