"""Bring-up weights from measured DAC steps, and the fixed-point form of the logic's pins."""

import math

FULL_SCALE = 1.08
LSB = 2 * FULL_SCALE / 1024
MID = 512
DECISIONS = 12
NODES = 11
FRACTION = 16
WEIGHT_BITS = 14
OFFSET_BITS = 15


def _checked(values, count, name):
    values = [float(value) for value in values]
    if len(values) != count:
        raise ValueError(f"{name}: {len(values)} values, expected {count}")
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"{name}: not finite")
    return values


def bringup(step_one, step_zero, gain, threshold, lsb=LSB):
    """Weights and offset in LSB from the top-plate steps of each node.

    step_one[k] is the fall of the differential top-plate voltage when decision k + 1 is 1, step_zero[k]
    its rise when the decision is 0, both in volts and positive. gain is the differential top-plate
    voltage per volt of input, threshold the input at which the first decision flips."""
    step_one = _checked(step_one, NODES, "step_one")
    step_zero = _checked(step_zero, NODES, "step_zero")
    if min(step_one + step_zero) <= 0:
        raise ValueError("every step must be positive; a negative one means a swapped driver line")
    if not (math.isfinite(gain) and gain > 0) or not math.isfinite(threshold):
        raise ValueError("gain must be positive and the threshold finite")

    scale = gain * lsb
    last = (step_one[-1] + step_zero[-1]) / 2
    weights = [(one + zero) / scale for one, zero in zip(step_one, step_zero)] + [last / scale]

    # decision 12 halves the last step's uncertainty about the residue
    offset = MID + threshold / lsb - (sum(step_zero) + last / 2) / scale
    return weights, offset


def nominal(radix=1.8, count=DECISIONS, span=1024):
    """Radix weights that span the code range, with the offset that centres them."""
    first = span * (1 - 1 / radix) / (1 - radix ** -count)
    weights = [first * radix ** -index for index in range(count)]
    return weights, MID - sum(weights) / 2


def fixed(weights, offset):
    """Q10.4 integers for the pins: unsigned weights, signed offset."""
    weights = _checked(weights, DECISIONS, "weights")
    steps = [round(weight * FRACTION) for weight in weights]
    offset_steps = round(float(offset) * FRACTION)
    if min(steps) < 0 or max(steps) >= 2 ** WEIGHT_BITS:
        raise ValueError(f"a weight does not fit unsigned Q10.4: {weights}")
    if not -(2 ** (OFFSET_BITS - 1)) <= offset_steps < 2 ** (OFFSET_BITS - 1):
        raise ValueError(f"the offset {offset} does not fit signed Q10.4")
    return steps, offset_steps


def code(decisions, weight_steps, offset_steps):
    """What the logic outputs for these decisions: rounded half up and saturated to 10 bits."""
    if len(decisions) != DECISIONS or any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"decisions must be {DECISIONS} bits: {decisions}")
    total = offset_steps + sum(step for bit, step in zip(decisions, weight_steps) if bit)
    return min(1023, max(0, (total + FRACTION // 2) // FRACTION))


def estimate(decisions, weights, offset):
    """The unrounded code."""
    if len(decisions) != DECISIONS or any(bit not in (0, 1) for bit in decisions):
        raise ValueError(f"decisions must be {DECISIONS} bits: {decisions}")
    return offset + sum(weight for bit, weight in zip(decisions, weights) if bit)
