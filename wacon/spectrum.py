import numpy as np


def sfdr_db(samples, signal_bin=None):
    """Spurious-free dynamic range of a coherent record, in dB.

    The fundamental is signal_bin, or the largest bin when it is None. DC is
    excluded from both the fundamental and the spurs. No window is applied, so
    the record must hold a whole number of input cycles.
    """
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 4:
        raise ValueError("a record needs at least four samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")

    power = np.abs(np.fft.rfft(record)) ** 2
    power[0] = 0.0
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {power.size - 1}")

    spurs = np.delete(power, [0, signal_bin])
    largest = spurs.max()
    if power[signal_bin] <= 0.0 or largest <= 0.0:
        raise ValueError("the record has no signal or no spur to compare")
    return float(10.0 * np.log10(power[signal_bin] / largest))
