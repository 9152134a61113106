"""Static linearity of a ramp record from its code density."""

from collections import namedtuple

import numpy as np

SAMPLES_PER_CODE = 4

Linearity = namedtuple("Linearity", "dnl inl worst_dnl worst_inl missing")


def dnl_inl(codes, bits=10):
    """DNL and end-point INL in LSB, indexed by code, from a ramp record that spans full scale.

    The end codes collect the clipped tails, so they are left out and read nan. A code that never
    appears has a DNL of -1 and is listed in missing. The INL of a code is the running sum of the
    DNL up to it, so it is the error of the code's upper transition and the last one is zero."""
    record = np.asarray(codes)
    top = 2 ** bits - 1
    if record.ndim != 1:
        raise ValueError(f"a record is one row of codes, found shape {record.shape}")
    if record.size < SAMPLES_PER_CODE * (top + 1):
        raise ValueError(f"{record.size} codes, at least {SAMPLES_PER_CODE * (top + 1)} are needed "
                         f"({SAMPLES_PER_CODE} a code)")
    if not np.issubdtype(record.dtype, np.number) or np.issubdtype(record.dtype, np.complexfloating):
        raise ValueError("the record holds a value that is not a number")
    if not np.all(np.isfinite(record)) or np.any(record != np.round(record)):
        raise ValueError("the record holds a code that is not an integer")
    if record.min() < 0 or record.max() > top:
        raise ValueError(f"the record holds codes from {record.min()} to {record.max()}, outside 0 to {top}")
    if record.min() != 0 or record.max() != top:
        raise ValueError(f"the record runs from code {record.min()} to {record.max()}, so it does not span full scale")

    counts = np.bincount(record.astype(int), minlength=top + 1)[1:top]
    dnl = np.full(top + 1, np.nan)
    inl = np.full(top + 1, np.nan)
    dnl[1:top] = counts / counts.mean() - 1
    inl[1:top] = np.cumsum(dnl[1:top])
    missing = [int(code) for code in np.flatnonzero(counts == 0) + 1]
    return Linearity(dnl, inl, float(np.abs(dnl[1:top]).max()), float(np.abs(inl[1:top]).max()), missing)
