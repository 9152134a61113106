import argparse
import collections
import pathlib
import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
VALUE = re.compile(r"^([-+0-9.eE]+)([afp]?)F?$", re.IGNORECASE)

# the plan's budgets, fF: the top plate's net with the sampler and join switch junctions, and
# 0.05 unit on the inner nodes next to it
BUDGETS = {"top": 20.0, "inner": 0.05 * 150}


class ParasiticsError(Exception):
    pass


def read(path):
    """Capacitance between each pair of nets in a Magic netlist, fF."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no extracted netlist")
    pairs = collections.defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "Cc":
            continue
        match = VALUE.match(words[3]) if len(words) >= 4 else None
        if match is None:
            raise ParasiticsError(f"{path}:{number}: cannot read the capacitor line '{line}'")
        value = float(match.group(1)) * SCALE[match.group(2).lower()]
        pairs[tuple(sorted(words[1:3]))] += value
    if not pairs:
        raise ParasiticsError(f"{path}: no capacitor in the netlist")
    return pairs


def net(pairs, name):
    """{other net: fF} for one net."""
    found = {}
    for (a, b), value in pairs.items():
        if name in (a, b):
            other = b if a == name else a
            found[other] = found.get(other, 0.0) + value
    if not found:
        raise ParasiticsError(f"net {name} has no capacitance in the netlist")
    return found


def loads(pairs, name, other):
    """Load of a ladder net: to vss, and to the other ladder's nets counted twice, since they
    move the other way. Couplings to the same ladder's nets and to driver outputs are left out."""
    caps = net(pairs, name)
    to_vss = caps.get("vss", 0.0)
    across = sum(value for net_name, value in caps.items() if re.fullmatch(rf"(top{other}|{other}\d+)", net_name))
    return to_vss, across, to_vss + 2 * across


def table(pairs):
    rows = ["| net | to vss, fF | to the other ladder, fF | load, fF | budget, fF |", "|---|---|---|---|---|"]
    for own, other in (("p", "n"), ("n", "p")):
        for name in [f"top{own}"] + [f"{own}{node}" for node in range(2, 12)]:
            to_vss, across, load = loads(pairs, name, other)
            budget = BUDGETS["top"] if name.startswith("top") else BUDGETS["inner"] if int(name[1:]) <= 4 else None
            rows.append(f"| {name} | {to_vss:.2f} | {across:.2f} | {load:.2f} | {'' if budget is None else f'{budget:.1f}'} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Loads of the ladder nets in an extracted wl_dac netlist.")
    parser.add_argument("netlist", type=pathlib.Path)
    args = parser.parse_args()
    try:
        print(table(read(args.netlist)))
    except ParasiticsError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
