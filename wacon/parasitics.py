import argparse
import collections
import pathlib
import re
import sys

SCALE = {"": 1e15, "f": 1.0, "p": 1e3, "a": 1e-3}
VALUE = re.compile(r"^([-+0-9.eE]+)([afp]?)F?$", re.IGNORECASE)

# Budgets from the drawn unit alone (make lone-unit), fF: what a node's own plates would carry
# drawn apart with no wiring, so that wiring and neighbours must fit in what sharing saves. A top
# plate holds the tops of its two shunt units and of the five bridge units to node 2; an inner node
# those and the five bridge bottom plates that feed it; node 11 also the termination's two units
# and the trim.
LONE_BOTTOM, LONE_TOP, TRIM_TOP = 2.39315, 1.02519, 0.41008
BUDGETS = {"top": 7 * LONE_TOP, "inner": 5 * LONE_BOTTOM + 7 * LONE_TOP,
           "last": 5 * LONE_BOTTOM + 9 * LONE_TOP + TRIM_TOP}


class ParasiticsError(Exception):
    pass


def read(path):
    """Capacitance between each pair of nets in a Magic netlist, fF."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ParasiticsError(f"{path}: no extracted netlist")
    return parse(path.read_text(), path)


def parse(text, path):
    pairs = collections.defaultdict(float)
    for number, line in enumerate(text.splitlines(), 1):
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


def budget(name):
    if name.startswith("top"):
        return BUDGETS["top"]
    return BUDGETS["last"] if name[1:] == "11" else BUDGETS["inner"]


def table(pairs, clean):
    """Loads as extracted (pairs) and with the patch coupling taken out (clean), against the budgets."""
    rows = ["| net | to vss, fF | to the other ladder, fF | load, fF | load without patch coupling, fF | budget, fF |",
            "|---|---|---|---|---|---|"]
    for own, other in (("p", "n"), ("n", "p")):
        for name in [f"top{own}"] + [f"{own}{node}" for node in range(2, 12)]:
            to_vss, across, load = loads(pairs, name, other)
            rows.append(f"| {name} | {to_vss:.2f} | {across:.2f} | {load:.2f} | {loads(clean, name, other)[2]:.2f} "
                        f"| {budget(name):.1f} |")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Loads of the ladder nets in an extracted wl_dac netlist.")
    parser.add_argument("netlist", type=pathlib.Path)
    args = parser.parse_args()
    from . import patch_coupling

    try:
        pairs = read(args.netlist)
        text, _ = patch_coupling.remove(args.netlist.read_text())
        print(table(pairs, parse(text, args.netlist)))
    except (ParasiticsError, patch_coupling.PatchError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
