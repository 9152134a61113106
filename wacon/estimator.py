"""Foreground calibration: a least-squares fit of the weights and the offset to a known ramp.

The record file written by the real-number model starts with the line `samples N` and then holds N
lines of `input_volts raw code`, each ending in a newline, where raw is the twelve decisions as 0 and
1 characters with decision 1 first and code is the integer output from 0 to 1023."""

from pathlib import Path

import numpy as np

from .weights import DECISIONS, LSB, MID

MINIMUM_RECORDS = 64


def read_record(path):
    """Inputs in volts, decisions (one row of twelve a record) and codes from a record file."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path}: empty file")

    lines = text.splitlines()
    header = lines[0].split()
    if len(header) != 2 or header[0] != "samples" or not header[1].isdigit() or int(header[1]) == 0:
        raise ValueError(f"{path}:1: expected 'samples N' with N above zero")
    count = int(header[1])

    inputs, decisions, codes = [], [], []
    for number, line in enumerate(lines[1:], start=2):
        if len(inputs) == count:
            if line.strip():
                raise ValueError(f"{path}:{number}: more than {count} records")
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: expected 'input_volts raw code', found {line!r}")
        volts, raw, code = fields
        try:
            volts, code = float(volts), int(code)
        except ValueError:
            raise ValueError(f"{path}:{number}: not a number in {line!r}") from None
        if not np.isfinite(volts):
            raise ValueError(f"{path}:{number}: input is not finite")
        if len(raw) != DECISIONS or set(raw) - {"0", "1"}:
            raise ValueError(f"{path}:{number}: raw must be {DECISIONS} characters of 0 and 1, found {raw!r}")
        if not 0 <= code <= 1023:
            raise ValueError(f"{path}:{number}: code {code} is outside 0 to 1023")
        inputs.append(volts)
        decisions.append([int(bit) for bit in raw])
        codes.append(code)

    if len(inputs) < count:
        raise ValueError(f"{path}: {len(inputs)} records, expected {count} (truncated)")

    # a record cut inside its code field still parses, so the missing newline is the only sign
    if not text.endswith("\n"):
        raise ValueError(f"{path}:{len(lines)}: last line is cut (no newline)")
    return np.array(inputs), np.array(decisions), np.array(codes)


def _kept(inputs, decisions):
    inputs = np.asarray(inputs, dtype=float)
    decisions = np.asarray(decisions)
    if inputs.ndim != 1 or decisions.shape != (inputs.size, DECISIONS):
        raise ValueError(f"expected N inputs and N by {DECISIONS} decisions, found {inputs.shape} and {decisions.shape}")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not finite")
    if not np.all((decisions == 0) | (decisions == 1)):
        raise ValueError("a decision is not 0 or 1")

    ones = decisions.sum(axis=1)
    clipped = (ones == 0) | (ones == DECISIONS)
    return inputs[~clipped], decisions[~clipped].astype(float), int(clipped.sum())


def fit(inputs, decisions):
    """Weights (decision 1 first) and offset in LSB, and the number of clipped records dropped.

    A record whose decisions are all ones or all zeros lies beyond the range and is left out."""
    inputs, decisions, clipped = _kept(inputs, decisions)
    if inputs.size < MINIMUM_RECORDS:
        raise ValueError(f"{inputs.size} records left after dropping {clipped} clipped ones, "
                         f"at least {MINIMUM_RECORDS} are needed")

    design = np.hstack([np.ones((inputs.size, 1)), decisions])
    solution, _, rank, _ = np.linalg.lstsq(design, MID + inputs / LSB, rcond=None)
    if rank < DECISIONS + 1:
        fixed = [index + 1 for index in range(DECISIONS) if np.ptp(decisions[:, index]) == 0]
        if fixed:
            raise ValueError(f"the ramp does not fix every weight; decisions that never change: {fixed}")
        null = np.linalg.svd(design, full_matrices=False)[2][-1]
        tied = [index + 1 for index in range(DECISIONS) if abs(null[index + 1]) > 0.1 * np.abs(null).max()]
        raise ValueError(f"decisions {tied} are tied to each other and the offset, so their weights cannot be told apart")
    return [float(weight) for weight in solution[1:]], float(solution[0]), clipped


def residual(inputs, decisions, weights, offset):
    """Rms and worst distance of the code estimate from the ideal code over the kept records, in LSB."""
    inputs, decisions, _ = _kept(inputs, decisions)
    weights = np.asarray(weights, dtype=float)
    if weights.shape != (DECISIONS,) or not np.all(np.isfinite(weights)) or not np.isfinite(offset):
        raise ValueError(f"expected {DECISIONS} finite weights and a finite offset")
    if inputs.size == 0:
        raise ValueError("no record is left after dropping the clipped ones")

    error = offset + decisions @ weights - (MID + inputs / LSB)
    return float(np.sqrt(np.mean(error ** 2))), float(np.abs(error).max())
