"""DAC range of the core in its own mismatch draw: the ladder's steps and the front end's offset."""

import argparse
import copy
import sys

from . import patch_coupling
from .bench import Run
from .characterise import characterise, dac_range


def without_patch_coupling(run):
    """The run with its extracted array rewritten, in a folder of its own, without the patch-to-plate coupling."""
    clean = copy.copy(run)
    clean.folder = run.folder / "no_patch"
    clean.folder.mkdir(exist_ok=True)
    clean.netlist = clean.folder / "netlist.spice"
    text, _ = patch_coupling.remove(run.netlist.read_text())
    clean.netlist.write_text(text)
    return clean


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--without-patch-coupling", action="store_true",
                        help="take Magic's coupling between each unit's metal4 patch and its bottom plate out first")
    args = parser.parse_args(argv)
    run = Run()
    if args.without_patch_coupling:
        run = without_patch_coupling(run)
    measured = characterise(run)
    ladder = dac_range(measured)
    print(f"span_one_v = {ladder['span_one']:.6g}")
    print(f"span_zero_v = {ladder['span_zero']:.6g}")
    print(f"offset_mv = {ladder['offset'] * 1e3:.6g}")
    print(f"gain = {measured['gain']:.6g}")
    print(f"dac_range_v = {ladder['range']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
