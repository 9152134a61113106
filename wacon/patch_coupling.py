"""Magic's coupling from each MIM's metal4 patch to its own metal3 plate, and its removal.

Magic extracts the patch over the plate as a metal4 to metal3 overlap, but the capm plate between
them is at the patch's potential and the kit's MIM model already counts the capacitor's area and
edge. The coupling is therefore taken as an extraction artefact: it is measured on a lone unit and
a lone trim (make lone-unit) and subtracted from an extracted wl_dac for each MIM it holds."""

import argparse
import collections
import pathlib
import re
import sys

from .parasitics import SCALE, VALUE

MIM = "sky130_fd_pr__cap_mim_m3_1"
PATCH_INSET = 0.5        # um, layout/wl_dac.py PATCH
# top-to-bottom coupling of the lone cells, fF, from make lone-unit on layout/wl_dac.py's unit
LONE_COUPLING = {8.5: 5.83348, 4.0: 1.19899}
# kit's model per corner: fF/um2 of area and the growth of each side, um (parameters_cap_*.spice)
MODEL = {"typical": (2.0, 0.15), "slow_cold": (2.23, 0.245), "fast_hot": (1.78, 0.055)}


class PatchError(Exception):
    pass


def patch(w, l):
    """(area um2, perimeter um) of the metal4 patch over a MIM of w by l um."""
    pw, pl = w - 2 * PATCH_INSET, l - 2 * PATCH_INSET
    if pw <= 0 or pl <= 0:
        raise PatchError(f"a {w} by {l} um MIM has no patch")
    return pw * pl, 2 * (pw + pl)


def coefficients(lone=LONE_COUPLING):
    """(fF/um2, fF/um) of the patch coupling, fitted exactly to two lone square cells."""
    if len(lone) != 2:
        raise PatchError("the fit needs exactly two lone cells")
    (side1, value1), (side2, value2) = sorted(lone.items())
    (area1, edge1), (area2, edge2) = patch(side1, side1), patch(side2, side2)
    determinant = area1 * edge2 - area2 * edge1
    per_area = (value1 * edge2 - value2 * edge1) / determinant
    per_edge = (area1 * value2 - area2 * value1) / determinant
    return per_area, per_edge


def excess(w, l, lone=LONE_COUPLING):
    """Patch coupling of one w by l um MIM, fF."""
    per_area, per_edge = coefficients(lone)
    area, edge = patch(w, l)
    return per_area * area + per_edge * edge


def model(w, l, corner):
    """The kit's capacitance of a w by l um MIM at a corner, fF."""
    per_area, growth = MODEL[corner]
    return per_area * (w + growth) * (l + growth)


def _value(word, where):
    match = VALUE.match(word)
    if match is None:
        raise PatchError(f"{where}: cannot read the value '{word}'")
    return float(match.group(1)) * SCALE[match.group(2).lower()]


def _size(words, where):
    found = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return float(found["w"]), float(found["l"])
    except (KeyError, ValueError):
        raise PatchError(f"{where}: a MIM without a readable w and l")


def remove(text, cell="wl_dac", lone=LONE_COUPLING):
    """The netlist text with the patch coupling taken off every pair of nets that MIMs of cell join.

    Returns (text, {pair: fF removed}). A pair with less coupling than its MIMs' patches fails."""
    lines = text.splitlines()
    start = next((index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{cell}\b", line, re.I)), None)
    if start is None:
        raise PatchError(f"no subcircuit {cell} in the netlist")
    end = next((index for index in range(start, len(lines)) if lines[index].lower().startswith(".ends")), None)
    if end is None:
        raise PatchError(f"subcircuit {cell} has no .ends")

    # expected coupling of each pair, and the capacitor lines that carry it
    expected = collections.defaultdict(float)
    carried = collections.defaultdict(list)
    for index in range(start + 1, end):
        words = lines[index].split()
        where = f"line {index + 1}"
        if not words:
            continue
        if words[0][0] in "Xx" and MIM in words:
            if len(words) < 4:
                raise PatchError(f"{where}: a MIM without two nets")
            pair = tuple(sorted(words[1:3]))
            if pair[0] != pair[1]:
                expected[pair] += excess(*_size(words, where), lone)
        elif words[0][0] in "Cc":
            if len(words) < 4:
                raise PatchError(f"{where}: cannot read the capacitor line '{lines[index]}'")
            carried[tuple(sorted(words[1:3]))].append((index, _value(words[3], where)))
    if not expected:
        raise PatchError(f"subcircuit {cell} holds no MIM between two nets")

    # the pair's first capacitor keeps what is left, the others go
    drop = set()
    for pair, amount in expected.items():
        found = carried.get(pair)
        if not found:
            raise PatchError(f"nets {pair[0]} and {pair[1]} carry no coupling, {amount:.3f} fF expected")
        total = sum(value for _, value in found)
        if total < amount:
            raise PatchError(f"nets {pair[0]} and {pair[1]} carry {total:.3f} fF, less than the patches' {amount:.3f} fF")
        first = found[0][0]
        words = lines[first].split()
        lines[first] = " ".join(words[:3] + [f"{(total - amount) * 1e-15:.6g}"] + words[4:])
        drop.update(index for index, _ in found[1:])
    kept = [line for index, line in enumerate(lines) if index not in drop]
    return "\n".join(kept) + "\n", dict(expected)


def lone(path):
    """(w, l, coupling, bottom to substrate, top to substrate) of a lone MIM's extraction, um and fF."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise PatchError(f"{path}: no extracted netlist")
    size, nets, pairs = None, None, collections.defaultdict(float)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if words and words[0][0] in "Xx" and MIM in words:
            if size is not None:
                raise PatchError(f"{path}:{number}: more than one MIM")
            size, nets = _size(words, f"{path}:{number}"), words[1:3]
        elif words and words[0][0] in "Cc":
            if len(words) < 4:
                raise PatchError(f"{path}:{number}: cannot read the capacitor line '{line}'")
            pairs[tuple(sorted(words[1:3]))] += _value(words[3], f"{path}:{number}")
    if size is None:
        raise PatchError(f"{path}: no MIM")
    top, bottom = nets
    substrate = next((name for pair in pairs for name in pair if "substrate" in name), None)
    if substrate is None or tuple(sorted(nets)) not in pairs:
        raise PatchError(f"{path}: the coupling between the plates or to the substrate is missing")
    return (*size, pairs[tuple(sorted(nets))], pairs.get(tuple(sorted((bottom, substrate))), 0.0),
            pairs.get(tuple(sorted((top, substrate))), 0.0))


def compare(paths):
    rows = ["| cell | w x l, um | patch coupling, fF | bottom to substrate, fF | top to substrate, fF | "
            + " | ".join(f"model at {corner}, fF | coupling / model at {corner}" for corner in MODEL) + " |",
            "|---" * (5 + 2 * len(MODEL)) + "|"]
    for path in paths:
        w, l, coupling, bottom, top = lone(path)
        cells = [pathlib.Path(path).stem, f"{w:g} x {l:g}", f"{coupling:.3f}", f"{bottom:.3f}", f"{top:.3f}"]
        for corner in MODEL:
            value = model(w, l, corner)
            cells += [f"{value:.1f}", f"{coupling / value * 100:.2f} %"]
        rows.append("| " + " | ".join(cells) + " |")
    per_area, per_edge = coefficients()
    rows.append(f"patch coupling fitted to the two cells: {per_area:.5f} fF/um2 of patch and {per_edge:.5f} fF/um of its edge")
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description="Patch-to-plate coupling of the array's MIMs.")
    commands = parser.add_subparsers(dest="command", required=True)
    compared = commands.add_parser("compare", help="lone extractions against the kit's model")
    compared.add_argument("netlists", type=pathlib.Path, nargs="+")
    removed = commands.add_parser("remove", help="an extracted wl_dac without the patch coupling")
    removed.add_argument("netlist", type=pathlib.Path)
    removed.add_argument("output", type=pathlib.Path)
    args = parser.parse_args()
    try:
        if args.command == "compare":
            print(compare(args.netlists))
        else:
            if not args.netlist.is_file():
                raise PatchError(f"{args.netlist}: no extracted netlist")
            text, pairs = remove(args.netlist.read_text())
            args.output.write_text(text)
            print(f"{len(pairs)} pairs of nets, {sum(pairs.values()):.2f} fF of patch coupling removed")
    except PatchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
