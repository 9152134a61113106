"""Scores of a conversion record: code error, offset, power."""

import math

from .weights import LSB, MID, estimate, nominal

INPUTS = [-0.972 + index * 1.944 / 7 for index in range(8)]


def ideal(volts):
    return MID + volts / LSB


def code_error(codes, inputs=INPUTS):
    """Worst distance of the codes from the ideal transfer, in LSB."""
    if len(codes) != len(inputs):
        raise ValueError(f"{len(codes)} codes for {len(inputs)} inputs")
    if not all(isinstance(code, (int, float)) and math.isfinite(code) for code in codes):
        raise ValueError(f"a code is not a number: {codes}")
    return max(abs(code - ideal(volts)) for code, volts in zip(codes, inputs))


def raw_codes(records):
    """Codes from the decisions with nominal radix-1.8 weights, rounded and clipped as the logic does."""
    weights, offset = nominal()
    return [min(1023, max(0, math.floor(estimate(bits, weights, offset) + 0.5))) for bits in records]


def sum_difference(first, second, weights, offset):
    """Largest distance, in LSB, between the unrounded weighted sums of two records of the same inputs."""
    if len(first) != len(second) or not first:
        raise ValueError(f"{len(first)} records against {len(second)}")
    return max(abs(estimate(one, weights, offset) - estimate(other, weights, offset)) for one, other in zip(first, second))


def input_offset(records, inputs, weights, offset):
    """Mean input-referred offset, in volts, that the decisions show against the known inputs.

    offset is the pin value that was computed with the threshold left out."""
    if len(records) != len(inputs) or not records:
        raise ValueError(f"{len(records)} records for {len(inputs)} inputs")
    return sum((estimate(bits, weights, offset) - ideal(volts)) * LSB for bits, volts in zip(records, inputs)) / len(records)


def power(sources):
    """Total power in watts from (volts, mean current) pairs; a source that absorbs power still counts."""
    total = 0.0
    for volts, current in sources:
        if not (math.isfinite(volts) and math.isfinite(current)):
            raise ValueError("power needs finite volts and currents")
        total += abs(volts * current)
    return total
