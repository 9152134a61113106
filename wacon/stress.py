"""Voltages across every device of the core, from power-up through frames with the input pins at the rails.

The first ngspice run only lists the expanded deck, which gives every MOSFET of the core with the
nodes on its drain, gate, source and body. The second saves those nodes through the transient. A
stress counts only when it lasts HOLD, so that the edge of a single time step is not read as one."""

import re
import sys
from collections import namedtuple

import numpy as np

from . import ngspice, stimulus
from .bench import Run, supplies
from .core import EDGE, SOURCE_OHMS, core_instance
from .weights import FULL_SCALE

HOLD = 0.1e-9
# the ladder near typical, enough to steer an ideal SAR through a frame
NOMINAL_STEP = [0.492 / 1.87 ** index for index in range(11)]
NOMINAL_GAIN = 0.92
# At the core's usual 0.5 ns, steps across fast logic edges left the floating stack node of a kit
# nor2 near -0.95 V for a microsecond; at 0.1 ns it stays within the rails.
TIME_STEP = "0.1n"
RAMP = 200e-9
FIRST_FRAME = 400e-9
# input pin levels: ngspice expression, and volts for the run
LEVELS = {
    "vss": ("0", lambda run: 0.0),
    "vdd": ("{vdd}", lambda run: run.vdd),
    "high": (f"{{vcm+{FULL_SCALE / 2:g}}}", lambda run: run.vcm + FULL_SCALE / 2),
    "low": (f"{{vcm-{FULL_SCALE / 2:g}}}", lambda run: run.vcm - FULL_SCALE / 2),
}
# case, p pin, n pin
CASES = [
    ("both_vss", "vss", "vss"),
    ("both_vdd", "vdd", "vdd"),
    ("p_vss_n_vdd", "vss", "vdd"),
    ("p_vdd_n_vss", "vdd", "vss"),
    ("plus_full_scale", "high", "low"),
    ("minus_full_scale", "low", "high"),
]
# every block of the core must show up in the listing
BLOCKS = ["xadc.xsp.", "xadc.xsn.", "xadc.xdac.", "xadc.xcmp.", "xadc.xbsm.", "xadc.xjpn"]
PAIRS = {"gate-source": ("gate", "source"), "gate-drain": ("gate", "drain"), "drain-source": ("drain", "source")}
REPORTED = 8
LISTING = "stress_listing.txt"

Device = namedtuple("Device", "name polarity drain gate source body")
Worst = namedtuple("Worst", "volts device terms time")


class StressError(RuntimeError):
    pass


# listing

LISTED = re.compile(r"^\s*\d+\s*:\s*(m\.\S+)(.*)$")


def devices(text):
    """MOSFETs of an expanded ngspice listing ('listing expand'), each with its four terminal nodes."""
    found = []
    for line in text.splitlines():
        match = LISTED.match(line)
        if not match:
            continue
        element, fields = match[1], match[2].split()
        path, _, leaf = element[2:].rpartition(".")
        kind = re.match(r"msky130_fd_pr__([np])fet_", leaf)
        if not path or not kind:
            raise StressError(f"not a kit nfet or pfet: {line.strip()[:120]}")
        if len(fields) < 5 or "=" in "".join(fields[:4]):
            raise StressError(f"{path}: fewer than four nodes in '{line.strip()[:120]}'")
        found.append(Device(path, kind[1], *fields[:4]))
    if not found:
        raise StressError("the listing holds no MOSFET")
    names = [device.name for device in found]
    if len(set(names)) != len(names):
        raise StressError("a device is listed twice")
    return found


def check_blocks(found, blocks=BLOCKS):
    missing = [block for block in blocks if not any(device.name.startswith(block) for device in found)]
    if missing:
        raise StressError(f"no device listed under {', '.join(missing)}")


def nodes(found):
    return sorted({node for device in found for node in device[2:]} - {"0"})


# waveforms

def read_raw(path):
    """Time and node voltages of an ngspice binary raw file, as (time, {node: volts})."""
    data = open(path, "rb").read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise StressError(f"{path}: no binary section")
    header = data[:marker].decode(errors="replace").splitlines()
    fields = dict(line.split(":", 1) for line in header if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise StressError(f"{path}: no variable or point count") from None
    if "real" not in fields.get("Flags", "") or "complex" in fields.get("Flags", ""):
        raise StressError(f"{path}: not a real-valued transient")
    start = header.index("Variables:") + 1 if "Variables:" in header else None
    names = [line.split("\t")[2] for line in header[start:] if line.startswith("\t")] if start else []
    if len(names) != count or names[0] != "time":
        raise StressError(f"{path}: {len(names)} variables listed, {count} declared")
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise StressError(f"{path}: {len(body)} bytes of data, expected {8 * count * points}")
    values = np.frombuffer(body, dtype="<f8").reshape(points, count).T
    if not np.all(np.isfinite(values)):
        raise StressError(f"{path}: data not finite")
    time = values[0]
    if points < 2 or np.any(np.diff(time) < 0):
        raise StressError(f"{path}: time does not advance")
    voltages = {}
    for name, row in zip(names[1:], values[1:]):
        match = re.fullmatch(r"v\((.+)\)", name)
        if match:
            voltages[match[1].lower()] = row
    return time, voltages


def node_voltage(voltages, node, points):
    if node.lower() in ("0", "gnd"):
        return np.zeros(points)
    try:
        return voltages[node.lower()]
    except KeyError:
        raise StressError(f"no waveform for node {node}") from None


# persistence

def sustained(time, values, hold=HOLD):
    """Highest level that values stay at or above for at least hold, with the time that stretch starts.

    The record is taken as linear between its points. Between neighbouring candidate starts no point
    enters or leaves the window, so the best start is a candidate or the start where both ends of the
    window stand at the same level."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.shape != values.shape or time.size < 2:
        raise StressError("a record needs two or more points, as many times as values")
    if np.any(np.diff(time) < 0) or not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise StressError("a record needs finite values and time that does not go back")
    if time[-1] - time[0] < hold:
        raise StressError(f"the record is shorter than {hold:g} s")

    last = time[-1] - hold
    starts = np.unique(np.concatenate([time[time <= last], time[time - hold >= time[0]] - hold, [last]]))

    def level(at):
        return np.interp(at, time, values)

    early, late = starts[:-1], starts[1:]
    rise_begin, rise_end = level(early), level(late)
    fall_begin, fall_end = level(early + hold), level(late + hold)
    slope = (rise_end - rise_begin) - (fall_end - fall_begin)
    with np.errstate(divide="ignore", invalid="ignore"):
        share = (fall_begin - rise_begin) / slope
    meets = (slope != 0) & (share > 0) & (share < 1)
    starts = np.concatenate([starts, early[meets] + share[meets] * (late[meets] - early[meets])])
    starts = np.minimum(starts, last)

    ends = starts + hold
    lowest = np.minimum(level(starts), level(ends))
    first = np.searchsorted(time, starts, side="right")
    stop = np.searchsorted(time, ends, side="left")
    inside = stop > first
    if np.any(inside):
        lowest[inside] = np.minimum(lowest[inside], _range_min(values, first[inside], stop[inside]))
    best = int(np.argmax(lowest))
    return float(lowest[best]), float(starts[best])


def _range_min(values, first, stop):
    """Least of values[first:stop] for each pair, by a sparse table."""
    table = [values]
    span = 1
    while 2 * span <= values.size:
        previous = table[-1]
        table.append(np.minimum(previous[:-span], previous[span:]))
        span *= 2
    length = stop - first
    order = np.floor(np.log2(length)).astype(int)
    result = np.empty(length.size)
    for index in np.unique(order):
        chosen = order == index
        row = table[index]
        result[chosen] = np.minimum(row[first[chosen]], row[stop[chosen] - 2 ** index])
    return result


def worst(time, records, count=1, hold=HOLD):
    """The count highest sustained levels, one a device, highest first: [(level, key, start)].

    records maps a (device, terms) key to a record, or to a function that makes it. Records are taken
    by their instantaneous peak, highest first, and the search stops when no later peak can enter."""
    if not records:
        raise StressError("no record to judge")

    def record(key):
        value = records[key]
        return value() if callable(value) else value

    peaks = sorted(((float(np.max(record(key))), key) for key in records), key=lambda item: -item[0])
    found = {}
    for peak, key in peaks:
        levels = sorted((entry[0] for entry in found.values()), reverse=True)
        if len(levels) >= count and peak <= levels[count - 1]:
            break
        volts, start = sustained(time, record(key), hold)
        device = key[0]
        if device not in found or volts > found[device][0]:
            found[device] = (volts, key, start)
    return sorted(found.values(), key=lambda entry: -entry[0])[:count]


def stresses(time, voltages, found):
    """Records keyed by (device, terms), each a function that makes it: the magnitude across each pair
    of terminals, and the forward bias of each source and drain junction to its body."""
    points = time.size
    across, forward = {}, {}

    def difference(one, other, sign=1.0, magnitude=False):
        first, second = node_voltage(voltages, one, points), node_voltage(voltages, other, points)
        return lambda: np.abs(first - second) if magnitude else sign * (first - second)

    for device in found:
        for terms, (one, other) in PAIRS.items():
            across[(device.name, terms)] = difference(getattr(device, one), getattr(device, other), magnitude=True)
        sign = 1.0 if device.polarity == "p" else -1.0
        for term in ("source", "drain"):
            forward[(device.name, f"{term}-body")] = difference(getattr(device, term), device.body, sign)
    return across, forward


# bench

def phase(time, spans):
    for name, begin, end in spans:
        if begin <= time < end:
            return name
    return spans[-1][0] if time >= spans[-1][2] else "?"


def decisions(differential, gain=NOMINAL_GAIN, steps=NOMINAL_STEP):
    """An ideal SAR's decisions for nodes 1 to 11 on the nominal ladder; a tie is decided 1."""
    residue = gain * differential
    chosen = []
    for step in steps:
        decision = int(residue >= 0)
        residue += -step if decision else step
        chosen.append(decision)
    return chosen


def frames(run, cases=CASES):
    """Logic lines, input steps and the span of each phase."""
    period = 1 / run.fclk
    frame = 16 * period
    lines = stimulus.core_lines()
    inputs = {"p": [], "n": []}
    spans = [("power_up", 0.0, FIRST_FRAME)]
    for index, (name, p_pin, n_pin) in enumerate(cases):
        start = FIRST_FRAME + index * frame
        spans.append((name, start, start + frame))
        if index:
            lines.set(start, {"sample": 1, "ladder_rst": 1, **{line: stimulus.INITIAL[line[:2]] for line in stimulus.dac_lines()}})
        else:
            lines.set(start, {"sample": 1})
        inputs["p"].append((start + 2e-9, LEVELS[p_pin][0]))
        inputs["n"].append((start + 2e-9, LEVELS[n_pin][0]))
        lines.set(start + 3.5 * period, {"ladder_rst": 0})
        lines.set(start + 4 * period, {"sample": 0})
        chosen = decisions(LEVELS[p_pin][1](run) - LEVELS[n_pin][1](run))
        for cycle in range(4, 16):
            lines.set(start + (cycle + 0.5) * period, {"cmp_clk": 1})
            lines.set(start + (cycle + 1) * period, {"cmp_clk": 0})
            node = cycle - 3
            if node <= len(chosen) and cycle < 15:
                lines.set(start + (cycle + 1) * period, stimulus.pattern(node, chosen[node - 1]))
    stop = FIRST_FRAME + len(cases) * frame + 2 * period
    return lines, inputs, spans, stop


def input_cards(inputs):
    cards = []
    for side, steps in inputs.items():
        points = [f"0 0 {RAMP:g} {{vcm}}"]
        before = "{vcm}"
        for time, level in steps:
            points.append(f"{time:.6g} {before} {time + EDGE:.6g} {level}")
            before = level
        cards += [f"vin{side} vin{side}_source 0 pwl({' '.join(points)})", f"rin{side} vin{side}_source vin{side} {SOURCE_OHMS}"]
    return cards


def deck(run, saved=None):
    """The stress deck. Without saved nodes it only lists the expanded circuit."""
    lines, inputs, spans, stop = frames(run)
    cards = ["core stress", *run.includes("wl_adc"), core_instance(),
             *supplies(RAMP), *input_cards(inputs), *lines.sources(ramp=RAMP)]
    if saved is None:
        # ngspice warns of truncated lines on stderr, amid the listing unless it goes to its own file
        cards += [".control", f"listing expand > {LISTING}", "quit 0", ".endc"]
    else:
        cards += [".save " + " ".join(f"v({node})" for node in saved[index:index + 16]) for index in range(0, len(saved), 16)]
        cards += ["* the default abstol stops the run at a clock edge, on the current of the supplies",
                  ".option abstol=1e-10 chgtol=1e-15",
                  ".control", f"tran {TIME_STEP} {stop:.6g}", "write stress.raw", ".endc"]
    return "\n".join(cards + [".end", ""]), spans


def report(label, entry, spans):
    volts, (device, terms), start = entry
    return f"{label}: {device} {terms}, {volts:.3f} V from {start * 1e9:.2f} ns ({phase(start, spans)})"


def main():
    run = Run()
    try:
        listing_deck = run.folder / "stress_listing.sp"
        text, spans = deck(run)
        listing_deck.write_text(text)
        ngspice.run(listing_deck)
        found = devices((run.folder / LISTING).read_text())
        check_blocks(found)

        path = run.folder / "stress.sp"
        text, spans = deck(run, nodes(found))
        path.write_text(text)
        ngspice.run(path)
        time, voltages = read_raw(run.folder / "stress.raw")
        # over 100 MB a corner, and nothing reads it again
        (run.folder / "stress.raw").unlink()
        across, forward = stresses(time, voltages, found)
        top_across = worst(time, across, REPORTED)
        top_forward = worst(time, forward, REPORTED)
    except (ngspice.SimulationError, StressError, OSError) as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1

    print(f"devices: {len(found)}, time points: {time.size}")
    for entry in top_across:
        print(report("across", entry, spans))
    for entry in top_forward:
        print(report("forward", entry, spans))
    print(f"stress_voltage_v = {top_across[0][0]:.4f}")
    print(report("stress_voltage_at", top_across[0], spans))
    print(f"stress_forward_v = {top_forward[0][0]:.4f}")
    print(report("stress_forward_at", top_forward[0], spans))
    return 0


if __name__ == "__main__":
    sys.exit(main())
