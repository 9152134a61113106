"""Characterisation of the core in the conversion's own mismatch draw.

Each deck here has the core as its first instance, exactly as the conversion deck does, so that
ngspice hands every device of the core the same mismatch draw in every run."""

from . import ngspice, stimulus
from .bench import supplies
from .core import TIME_STEP, TOLERANCES, core_instance, input_sources

SMALL_VOLTS = 0.02
DWELL = 40e-9
# With the preamplifier's offset stored, the front end's offset stays within a few millivolts, and
# +-20 mV in 11 rounds resolves 20 uV.
TRIM_SPAN = 0.02
TRIM_ROUNDS = 11
# the first six nodes move the top plates so far that the preamplifier's input capacitance changes
NULLED_NODES = range(1, 7)
# Only the nodes that a deck reads are kept through its transient. The readings are the same to the
# last digit as with every node kept, in 5 to 10% less time (design notes, Run time of the core's
# transients).
SAVE_TOP_PLATES = ".save v(xadc.topp) v(xadc.topn)"
SAVE_DECISION = ".save v(cmp)"


def _track(lines, start, track=250e-9):
    """One track phase from start; returns the sampling instant."""
    lines.set(start, {"sample": 1, "ladder_rst": 1} if start > 20e-9 else {"sample": 1})
    lines.set(start + track - 25e-9, {"ladder_rst": 0})
    lines.set(start + track, {"sample": 0})
    return start + track


class _Samples:
    """Track phases one after another, with the input that each one samples."""

    def __init__(self):
        self.lines = stimulus.core_lines()
        self.inputs = []
        self.time = 20e-9

    def track(self, volts, hold):
        self.inputs.append((self.time - 10e-9 if self.inputs else 0.0, volts))
        held = _track(self.lines, self.time)
        self.time = held + hold
        return held

    def cards(self, run, title):
        return [title, *run.includes("wl_adc"), core_instance(), *supplies(), *input_sources(self.inputs),
                *self.lines.logic_sources(), TOLERANCES, SAVE_TOP_PLATES, f".tran {TIME_STEP} {self.time:.6g}"]


def _read(name, at):
    return [f".meas tran {name}_p find v(xadc.topp) at={at:.6g}", f".meas tran {name}_n find v(xadc.topn) at={at:.6g}"]


def steps_deck(run):
    """Gain, sampling offset and every step, each node moved both ways from a balanced sample.

    The gain is read where the conversion makes its first decision, half a clock period after the
    sampling instant, and the lines have the logic's edges. The first six steps move the top plates
    far from balance, so they serve only to aim the nulled deck."""
    samples = _Samples()
    first_decision = 0.5 / run.fclk
    reads = {}
    for name, volts in (("plus", SMALL_VOLTS), ("minus", -SMALL_VOLTS), ("zero", 0.0)):
        reads[name] = samples.track(volts, first_decision + 10e-9) + first_decision
    toggles, samples.time = stimulus.step_sequence(samples.lines, samples.time, DWELL)
    samples.time += DWELL

    cards = samples.cards(run, "core steps")
    for name, at in reads.items():
        cards += _read(name, at)
    for node, decision, before, after in toggles:
        cards += _read(f"b{node}_{decision}", before) + _read(f"a{node}_{decision}", after)
    return "\n".join(cards + [".end", ""]), toggles


def nulled_deck(run, aims):
    """Each of the first six nodes moved from a sample that it brings back to balance.

    aims maps (node, decision) to the input to sample. The node moves one clock period after the
    sampling instant and is read half a period later, as in the conversion."""
    samples = _Samples()
    period = 1 / run.fclk
    nulled = []
    for (node, decision), volts in aims.items():
        held = samples.track(volts, 2 * period + DWELL)
        moved = stimulus.pattern(node, decision)
        samples.lines.set(held + period, moved)
        nulled.append((node, decision, volts, held + 1.5 * period))
        samples.lines.set(held + 2 * period, {name: stimulus.INITIAL[name[:2]] for name in moved})

    cards = samples.cards(run, "core nulled steps")
    for node, decision, _, at in nulled:
        cards += _read(f"null{node}_{decision}", at)
    return "\n".join(cards + [".end", ""]), nulled


def nulled_aims(step_one, step_zero, gain, sampled_offset, nodes=NULLED_NODES):
    """The input that each nulled move brings back to balance, from this run's own first readings."""
    if not gain > 0:
        raise ValueError(f"the gain {gain:g} is not positive")
    aims = {}
    for node in nodes:
        aims[(node, 1)] = (step_one[node] - sampled_offset) / gain
        aims[(node, 0)] = -(step_zero[node] + sampled_offset) / gain
    return aims


def offset_deck(run, span=TRIM_SPAN, rounds=TRIM_ROUNDS):
    """A bisection on the input at which the first decision flips, with the DAC at its initial state."""
    lines = stimulus.core_lines()
    held = _track(lines, 20e-9, 200e-9)
    lines.set(held + 30e-9, {"cmp_clk": 1})
    lines.set(held + 60e-9, {"cmp_clk": 0})
    read = held + 58e-9
    high, low = run.vcm, run.vcm
    cards = ["core offset", *run.includes("wl_adc"), core_instance(), *supplies(),
             f"vinp vinp_source 0 dc {high}", "rinp vinp_source vinp 1000",
             f"vinn vinn_source 0 dc {low}", "rinn vinn_source vinn 1000",
             *lines.logic_sources(), TOLERANCES, SAVE_DECISION,
             ".control",
             f"let low = {-span}",
             f"let high = {span}",
             "let round = 0",
             f"while round < {rounds}",
             "  let middle = (low + high) / 2",
             f"  let plus = {run.vcm} + middle / 2",
             f"  let minus = {run.vcm} - middle / 2",
             "  alter vinp dc = $&plus",
             "  alter vinn dc = $&minus",
             f"  tran {TIME_STEP} {read + 2e-9:.6g}",
             f"  meas tran decision find v(cmp) at={read:.6g}",
             f"  if decision > {run.vdd / 2}",
             "    let high = middle",
             "  else",
             "    let low = middle",
             "  end",
             "  let round = round + 1",
             "end",
             "let threshold = (low + high) / 2",
             "let trim_low = low",
             "let trim_high = high",
             "print threshold trim_low trim_high",
             ".endc"]
    return "\n".join(cards + [".end", ""])


def read_bisection(text, where, span=TRIM_SPAN):
    """(threshold, low, high) in volts from the offset deck's log.

    A decision read that fails inside the loop would leave the previous round's value in place,
    so any failed measure voids the bisection."""
    failed = ngspice.failed_measures(text)
    if failed:
        raise ngspice.SimulationError(f"{where}: measure {failed[0]} failed")
    threshold, low, high = ngspice.need(ngspice.values(text), ["threshold", "trim_low", "trim_high"], where)
    if not low <= threshold <= high:
        raise ngspice.SimulationError(f"{where}: the threshold {threshold:g} V is not within its bounds")
    if min(abs(low), abs(high)) >= span * 0.999:
        raise ngspice.SimulationError(f"{where}: the threshold lies outside +-{span * 1e3:g} mV")
    return threshold, low, high


def bisection(run):
    """Threshold and its final bounds from the offset deck, run in the run's folder."""
    path = run.folder / "offset.sp"
    path.write_text(offset_deck(run))
    return read_bisection(ngspice.run(path, run.cache), path)


def _differential(found, name, where):
    top_p, top_n = ngspice.need(found, [f"{name}_p", f"{name}_n"], where)
    return top_p - top_n


def characterise(run):
    """Measured steps, gain and threshold, each from a run whose first instance is the core."""
    text, toggles = steps_deck(run)
    path = run.folder / "steps.sp"
    path.write_text(text)
    found = ngspice.values(ngspice.run(path, run.cache))

    gain = (_differential(found, "plus", path) - _differential(found, "minus", path)) / (2 * SMALL_VOLTS)
    sampled_offset = _differential(found, "zero", path)
    step_one, step_zero = {}, {}
    for node, decision, before, after in toggles:
        move = _differential(found, f"a{node}_{decision}", path) - _differential(found, f"b{node}_{decision}", path)
        (step_one if decision else step_zero)[node] = -move if decision else move

    text, nulled = nulled_deck(run, nulled_aims(step_one, step_zero, gain, sampled_offset))
    path = run.folder / "nulled.sp"
    path.write_text(text)
    found = ngspice.values(ngspice.run(path, run.cache))
    for node, decision, volts, _ in nulled:
        move = _differential(found, f"null{node}_{decision}", path) - (gain * volts + sampled_offset)
        (step_one if decision else step_zero)[node] = -move if decision else move
    nodes = sorted(step_one)

    threshold, _, _ = bisection(run)
    return {"gain": gain, "step_one": [step_one[node] for node in nodes], "step_zero": [step_zero[node] for node in nodes],
            "threshold": threshold, "sampled_offset": sampled_offset}


def dac_range(measured):
    """The ladder's span each way less the front end's offset, in volts.

    The offset is the negative of the input at which the first decision flips. A positive offset
    eats into the span that decisions of 1 cover and adds to the other side."""
    gain = measured["gain"]
    if not gain > 0:
        raise ValueError(f"the gain {gain:g} is not positive")
    span_one = sum(measured["step_one"]) / gain
    span_zero = sum(measured["step_zero"]) / gain
    offset = -measured["threshold"]
    return {"span_one": span_one, "span_zero": span_zero, "offset": offset,
            "range": min(span_one - offset, span_zero + offset)}
