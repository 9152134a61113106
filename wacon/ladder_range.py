"""DAC range of the core in its own mismatch draw: the ladder's steps and the front end's offset."""

import sys

from .bench import Run
from .characterise import characterise, dac_range


def main():
    run = Run()
    measured = characterise(run)
    ladder = dac_range(measured)
    print(f"span_one_v = {ladder['span_one']:.6g}")
    print(f"span_zero_v = {ladder['span_zero']:.6g}")
    print(f"offset_mv = {ladder['offset'] * 1e3:.6g}")
    print(f"gain = {measured['gain']:.6g}")
    print(f"dac_range_v = {ladder['range']:.6g}")


if __name__ == "__main__":
    sys.exit(main())
