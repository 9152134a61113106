"""Input offset of the core's first decision, from the bisection that the converter runs."""

import sys

from .bench import Run
from .characterise import bisection


def figures(threshold, low, high):
    """The offset and its bounds in mV. The offset is the negative of the input at which the decision flips."""
    return {"offset_mv": -threshold * 1e3, "offset_low_mv": -high * 1e3, "offset_high_mv": -low * 1e3}


def main():
    run = Run()
    for name, value in figures(*bisection(run)).items():
        # adding zero prints -0 as 0
        print(f"{name} = {value + 0.0:.6g}")


if __name__ == "__main__":
    sys.exit(main())
