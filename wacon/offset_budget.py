"""Input offset of the core's first decision by source, from bisections with one device shifted by its own sigma either way."""

import math
import re
import sys
from pathlib import Path

from . import ngspice
from .bench import Run
from .characterise import offset_deck, read_bisection

# the kit's matching constants of threshold (V um) and of the high poly resistor's body (relative, um)
THRESHOLD_MATCHING = {
    "sky130_fd_pr__nfet_01v8": 3.356e-3,
    "sky130_fd_pr__nfet_01v8_lvt": 5.456e-3,
    "sky130_fd_pr__pfet_01v8": 5.856e-3,
    "sky130_fd_pr__pfet_01v8_lvt": 1.089e-2,
    "sky130_fd_pr__pfet_01v8_hvt": 5.5e-3,
}
RESISTOR_MATCHING = {"sky130_fd_pr__res_high_po": 2.06e-2}
# The standard nfet's model scales its whole threshold shift, the mismatch draw included, by these
# factors of length and width, so a short narrow device matches up to three times worse than its area says.
NFET_SCALING = (0.008, 0.035, 0.001)
# the body resistor's length beyond the drawn one
RESISTOR_EXTRA_LENGTH = 0.247

SPAN = 0.04
ROUNDS = 14

# (group, block, instance, paired): a paired device has a partner on the other side that counts the same
SOURCES = [
    ("input pair", "wl_comparator", "xm1", True),
    ("load resistors", "wl_comparator", "xrl1", True),
    ("latch first stage", "wl_comparator", "xmf1", True),
    ("latch first stage", "wl_comparator", "xmfr1", True),
    ("latch second stage", "wl_comparator", "xmp1", True),
    ("latch second stage", "wl_comparator", "xmn1", True),
    ("latch second stage", "wl_comparator", "xmr1", True),
    ("latch outputs", "wl_comparator", "xmip", True),
    ("latch outputs", "wl_comparator", "xmipp", True),
    ("latch outputs", "wl_comparator", "xmsp1", True),
    ("latch outputs", "wl_comparator", "xmsp2", True),
    ("latch outputs", "wl_comparator", "xmsn1", True),
    ("latch outputs", "wl_comparator", "xmsn2", True),
    ("latch outputs", "wl_comparator", "xmwn1", True),
    ("latch outputs", "wl_comparator", "xmwp1", True),
    ("zeroing switches", "wl_comparator", "xmz1", True),
    ("shared devices", "wl_comparator", "xmt", False),
    ("shared devices", "wl_comparator", "xmft", False),
    ("shared devices", "wl_comparator", "xmst", False),
    ("join switches", "wl_adc", "xjpn", True),
    ("join switches", "wl_adc", "xjpp", True),
    ("park switches", "wl_adc", "xhpn", True),
    ("park switches", "wl_adc", "xhpp", True),
    *[("samplers", "wl_sampler", name, True) for name in (
        "xinvp", "xinvn", "xdelayp", "xdelayn", "xlatep", "xlaten", "xswitch", "xcharge", "xbottom",
        "xcascode", "xpull", "xtop", "xinput", "xrelease", "xstart", "xfollow")],
]


class BudgetError(ngspice.SimulationError):
    pass


def parameters(tokens):
    return {key.lower(): float(value) for key, value in (token.split("=", 1) for token in tokens if "=" in token)}


def nfet_scale(width, length):
    by_length, by_width, by_area = NFET_SCALING
    return ((by_length * 8 / length + 1 - by_length) * (by_width * 7 / width + 1 - by_width)
            * (by_area * 56 / (width * length) + 1 - by_area))


def sigma(line):
    """One device's mismatch sigma from its instance line: volts of threshold, or the body resistor's relative change."""
    tokens = line.split()
    model = next((token for token in tokens if token.lower() in THRESHOLD_MATCHING or token.lower() in RESISTOR_MATCHING),
                 None)
    if model is None:
        raise BudgetError(f"no matching constant for: {line.strip()}")
    size = parameters(tokens)
    if "w" not in size or "l" not in size:
        raise BudgetError(f"no w or l in: {line.strip()}")
    width, length = size["w"], size["l"]
    if model in RESISTOR_MATCHING:
        return RESISTOR_MATCHING[model] / math.sqrt(width * (length + RESISTOR_EXTRA_LENGTH))
    value = THRESHOLD_MATCHING[model] / math.sqrt(width * length)
    if model == "sky130_fd_pr__nfet_01v8":
        value *= nfet_scale(width, length)
    return value


def subckt_span(text, block):
    """Start and end of a subckt's body (the lines between .subckt and .ends)."""
    start = re.search(rf"^\.subckt\s+{re.escape(block)}\s.*$", text, re.I | re.M)
    if not start:
        raise BudgetError(f"no subckt {block}")
    end = re.compile(r"^\.ends\b.*$", re.I | re.M).search(text, start.end())
    if not end:
        raise BudgetError(f"subckt {block} has no .ends")
    return start.end(), end.start()


def instance_line(text, block, instance):
    begin, end = subckt_span(text, block)
    lines = [line for line in text[begin:end].splitlines() if line.split()[:1] == [instance]]
    if len(lines) != 1:
        raise BudgetError(f"{block}: {len(lines)} lines for instance {instance}")
    return lines[0]


def shift(text, block, instance, amount):
    """The text with one device shifted: a source of amount volts in series with a transistor's gate,
    or a resistor's body lengthened by the fraction amount."""
    begin, end = subckt_span(text, block)
    line = instance_line(text, block, instance)
    tokens = line.split()
    if any(token.lower() in RESISTOR_MATCHING for token in tokens):
        size = parameters(tokens)
        length = size["l"] + amount * (size["l"] + RESISTOR_EXTRA_LENGTH)
        changed = re.sub(r"\bl=\S+", f"l={length:.9g}", line, count=1)
    elif any(token.lower() in THRESHOLD_MATCHING for token in tokens):
        gate = tokens[2]
        tokens[2] = f"{gate}_shifted"
        changed = " ".join(tokens) + f"\nv{instance}_shift {gate}_shifted {gate} dc {amount:.9g}"
    else:
        raise BudgetError(f"{block}: {instance} is neither a transistor nor a resistor that the budget knows")
    body = text[begin:end].replace(line, changed, 1)
    return text[:begin] + body + text[end:]


def rename(text, block, name):
    """A copy of a subckt under another name, appended to the text."""
    begin, end = subckt_span(text, block)
    header = re.search(rf"^\.subckt\s+{re.escape(block)}\s.*$", text, re.I | re.M)
    ports = header.group(0).split()[2:]
    return text + "\n" + " ".join([".subckt", name, *ports]) + text[begin:end] + f".ends {name}\n"


def contribution(plus, minus, paired):
    """Offset in volts that one source adds in quadrature, from the bisections with its one-sigma shift either way.

    Both runs carry the same inserted source, so a change of the time steps that the insertion alone
    causes cancels. It moved the threshold of the zeroed comparator by about 80 uV."""
    for value in (plus, minus):
        if value is None or not math.isfinite(value):
            raise BudgetError("a bisection gave no threshold")
    return abs(plus - minus) / 2 * (math.sqrt(2) if paired else 1.0)


def groups(rows):
    """Root-sum-square of each group's contributions, in order of first appearance, and the total."""
    totals = {}
    for group, value in rows:
        totals[group] = totals.get(group, 0.0) + value ** 2
    figures = {group: math.sqrt(value) for group, value in totals.items()}
    figures["total"] = math.sqrt(sum(totals.values()))
    return figures


def figure_name(group):
    return group.replace(" ", "_") + "_mv"


class Variant:
    """The run's corner with other copies of the cells and of the core."""

    def __init__(self, run, cells, core):
        self.run, self.cells, self.core = run, cells, core
        self.vcm, self.vdd = run.vcm, run.vdd

    def includes(self, *blocks):
        return [f'.include "{self.run.header}"', f'.include "{self.cells}"', f'.include "{self.core}"']


def threshold(run, label, cells_text, core_text):
    folder = run.folder / "budget"
    folder.mkdir(exist_ok=True)
    cells, core = folder / f"{label}_cells.spice", folder / f"{label}_core.spice"
    cells.write_text(cells_text)
    core.write_text(core_text)
    deck = folder / f"{label}.sp"
    deck.write_text(offset_deck(Variant(run, cells, core), SPAN, ROUNDS))
    return read_bisection(ngspice.run(deck), deck, SPAN)[0]


def main():
    run = Run()
    cells_text = run.netlist.read_text()
    core_text = (run.root / "blocks" / "wl_adc.spice").read_text()
    nominal = threshold(run, "nominal", cells_text, core_text)
    print(f"nominal_offset_mv = {-nominal * 1e3:.6g}")

    rows, table = [], ["| group | device | sigma | offset move | contribution |", "|---|---|---|---|---|"]
    for group, block, instance, paired in SOURCES:
        text = core_text if block == "wl_adc" else cells_text
        line = instance_line(text, block, instance)
        amount = sigma(line)
        moved = []
        for sign, name in ((1, "plus"), (-1, "minus")):
            if block == "wl_sampler":
                cells = shift(rename(cells_text, "wl_sampler", "wl_sampler_shifted"), "wl_sampler_shifted", instance,
                              sign * amount)
                core = re.sub(r"^(xsp\s.*\s)wl_sampler\s*$", r"\1wl_sampler_shifted", core_text, count=1, flags=re.M)
                if core == core_text:
                    raise BudgetError("no xsp line in wl_adc")
            elif block == "wl_adc":
                cells, core = cells_text, shift(core_text, block, instance, sign * amount)
            else:
                cells, core = shift(cells_text, block, instance, sign * amount), core_text
            moved.append(threshold(run, f"{block}_{instance}_{name}", cells, core))
        value = contribution(*moved, paired)
        rows.append((group, value))
        unit = "%" if any(token in RESISTOR_MATCHING for token in line.split()) else "mV"
        table.append(f"| {group} | {instance} | {amount * (100 if unit == '%' else 1e3):.3g} {unit} "
                     f"| {(moved[1] - moved[0]) / 2 * 1e3:+.4f} mV | {value * 1e3:.4f} mV |")

    (run.folder / "budget.md").write_text("\n".join(table) + "\n")
    print("\n".join(table))
    for group, value in groups(rows).items():
        print(f"{figure_name(group)} = {value * 1e3:.6g}")


if __name__ == "__main__":
    sys.exit(main())
