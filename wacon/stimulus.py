"""Logic-level stimuli for the core's control lines, as PWL sources."""

SIDES = ("pa", "pb", "na", "nb")
NODES = range(1, 12)
INITIAL = {"pa": 0, "pb": 1, "na": 0, "nb": 1}
EDGE = 1e-9
SOURCE_OHMS = 50
# the edges of the logic's output bridge in the conversion, which drives the core's buffers directly
LOGIC_EDGE = 200e-12


def dac_lines():
    return [f"{side}{node}" for side in SIDES for node in reversed(NODES)]


def pattern(node, decision):
    """The two lines that a decision moves, with their new levels."""
    if decision:
        return {f"pa{node}": 1, f"nb{node}": 0}
    return {f"pb{node}": 0, f"na{node}": 1}


class Lines:
    """Logic lines that start at a level and change at given times."""

    def __init__(self, initial):
        self.events = {name: [(0.0, level)] for name, level in initial.items()}

    def set(self, time, levels):
        for name, level in levels.items():
            history = self.events[name]
            if time <= history[-1][0]:
                raise ValueError(f"{name}: change at {time:g} s is not after {history[-1][0]:g} s")
            history.append((time, level))

    def sources(self, high="vdd", edge=EDGE, ohms=SOURCE_OHMS, ramp=None):
        """PWL sources, each through ohms, or straight onto the line where ohms is None.

        With ramp (seconds) each line rises to its first level with the supply."""
        cards = []
        for name, history in self.events.items():
            points = [f"0 {{{high}*{history[0][1]}}}"]
            if ramp:
                if len(history) > 1 and history[1][0] <= ramp:
                    raise ValueError(f"{name}: change at {history[1][0]:g} s is within the supply ramp")
                points = [f"0 0 {ramp:g} {{{high}*{history[0][1]}}}"]
            for (_, before), (time, level) in zip(history, history[1:]):
                points.append(f"{time:.6g} {{{high}*{before}}} {time + edge:.6g} {{{high}*{level}}}")
            if ohms is None:
                cards.append(f"v{name} {name} 0 pwl({' '.join(points)})")
            else:
                cards.append(f"v{name} {name}_source 0 pwl({' '.join(points)})")
                cards.append(f"r{name} {name}_source {name} {ohms}")
        return cards

    def logic_sources(self):
        """The lines as the logic drives them in the conversion."""
        return self.sources(edge=LOGIC_EDGE, ohms=None)


def core_lines():
    levels = {"sample": 0, "ladder_rst": 1, "cmp_clk": 0}
    levels.update({line: INITIAL[line[:2]] for line in dac_lines()})
    return Lines(levels)


def step_sequence(lines, start, dwell, nodes=NODES):
    """Each node's decision-1 pattern, then its decision-0 pattern, each applied and released.

    Returns (node, decision, before, after) times at which the top plates are read."""
    reads = []
    time = start
    for node in nodes:
        for decision in (1, 0):
            moved = pattern(node, decision)
            lines.set(time, moved)
            reads.append((node, decision, time - 0.05 * dwell, time + 0.95 * dwell))
            lines.set(time + dwell, {name: INITIAL[name[:2]] for name in moved})
            time += 2 * dwell
    return reads, time
