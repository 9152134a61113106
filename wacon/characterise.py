"""Characterisation of the core in the conversion's own mismatch draw.

Each deck here has the core as its first instance, exactly as the conversion deck does, so that
ngspice hands every device of the core the same mismatch draw in all three runs."""

from . import ngspice, stimulus
from .bench import supplies
from .core import TIME_STEP, core_instance, input_sources

SMALL_VOLTS = 0.02
DWELL = 40e-9
TRIM_SPAN = 0.08
TRIM_ROUNDS = 13
# the first six nodes move the top plates so far that the preamplifier's input capacitance changes
NULLED_NODES = range(1, 7)
# top-plate differential per node, from the typical corner, to aim each nulled sample
EXPECTED_STEP = [0.531 / 1.887 ** index for index in range(11)]
EXPECTED_GAIN = 0.975


def _track(lines, start, track=250e-9):
    """One track phase from start; returns the sampling instant."""
    lines.set(start, {"sample": 1, "ladder_rst": 1} if start > 20e-9 else {"sample": 1})
    lines.set(start + track - 25e-9, {"ladder_rst": 0})
    lines.set(start + track, {"sample": 0})
    return start + track


def steps_deck(run):
    """Every step read with the top plates near balance, where the thresholds lie.

    Small inputs give the gain and the sampling offset. The last five nodes are moved both ways from a
    balanced sample. Each of the first six is moved from a sample that it brings back to balance, and
    its step follows from the gain, the sampled input and where the top plates end."""
    lines = stimulus.core_lines()
    inputs, reads, nulled = [], {}, []
    time = 20e-9

    def track(volts):
        nonlocal time
        inputs.append((time - 10e-9 if inputs else 0.0, volts))
        held = _track(lines, time)
        time = held + 40e-9
        return held

    for name, volts in (("plus", SMALL_VOLTS), ("minus", -SMALL_VOLTS)):
        reads[name] = track(volts) + 30e-9
    reads["zero"] = track(0.0) + 30e-9
    small = stimulus.NODES[-5:]
    toggles, time = stimulus.step_sequence(lines, time, DWELL, small)
    time += DWELL
    for node in NULLED_NODES:
        for decision in (1, 0):
            volts = (1 if decision else -1) * EXPECTED_STEP[node - 1] / EXPECTED_GAIN
            held = track(volts)
            moved = stimulus.pattern(node, decision)
            lines.set(held + 20e-9, moved)
            nulled.append((node, decision, volts, held + 20e-9 + 0.95 * DWELL))
            lines.set(held + 20e-9 + DWELL, {name: stimulus.INITIAL[name[:2]] for name in moved})
            time = held + 20e-9 + 2 * DWELL

    cards = ["core steps", *run.includes("wl_adc"), core_instance(), *supplies(), *input_sources(inputs),
             *lines.sources(), f".tran {TIME_STEP} {time:.6g}"]

    def read(name, at):
        return [f".meas tran {name}_p find v(xadc.topp) at={at:.6g}", f".meas tran {name}_n find v(xadc.topn) at={at:.6g}"]

    for name, at in reads.items():
        cards += read(name, at)
    for node, decision, before, after in toggles:
        cards += read(f"b{node}_{decision}", before) + read(f"a{node}_{decision}", after)
    for node, decision, _, after in nulled:
        cards += read(f"null{node}_{decision}", after)
    return "\n".join(cards + [".end", ""]), toggles, nulled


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
             *lines.sources(),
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
    return read_bisection(ngspice.run(path), path)


def characterise(run):
    """Measured steps, gain and threshold, each from a run whose first instance is the core."""
    text, toggles, nulled = steps_deck(run)
    path = run.folder / "steps.sp"
    path.write_text(text)
    found = ngspice.values(ngspice.run(path))

    def differential(name):
        top_p, top_n = ngspice.need(found, [f"{name}_p", f"{name}_n"], path)
        return top_p - top_n

    gain = (differential("plus") - differential("minus")) / (2 * SMALL_VOLTS)
    sampled_offset = differential("zero")
    step_one, step_zero = {}, {}
    for node, decision, before, after in toggles:
        move = differential(f"a{node}_{decision}") - differential(f"b{node}_{decision}")
        (step_one if decision else step_zero)[node] = -move if decision else move
    for node, decision, volts, _ in nulled:
        move = differential(f"null{node}_{decision}") - (gain * volts + sampled_offset)
        (step_one if decision else step_zero)[node] = -move if decision else move
    nodes = sorted(step_one)

    threshold, _, _ = bisection(run)
    return {"gain": gain, "step_one": [step_one[node] for node in nodes], "step_zero": [step_zero[node] for node in nodes],
            "threshold": threshold, "sampled_offset": sampled_offset}
