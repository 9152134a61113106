import numpy as np


def _power(samples):
    record = np.asarray(samples, dtype=float)
    if record.ndim != 1 or record.size < 4:
        raise ValueError("a record needs at least four samples")
    if not np.all(np.isfinite(record)):
        raise ValueError("the record holds a value that is not finite")

    power = np.abs(np.fft.rfft(record)) ** 2
    power[0] = 0.0
    return power


def _check_bin(power, signal_bin):
    if not isinstance(signal_bin, (int, np.integer)) or isinstance(signal_bin, bool):
        raise ValueError(f"signal bin {signal_bin!r} is not an integer")
    if not 0 < signal_bin < power.size:
        raise ValueError(f"signal bin {signal_bin} is outside 1 to {power.size - 1}")


def sfdr_db(samples, signal_bin=None):
    """Spurious-free dynamic range of a coherent record, in dB.

    The fundamental is signal_bin, or the largest bin when it is None. DC is
    excluded from both the fundamental and the spurs. No window is applied, so
    the record must hold a whole number of input cycles.
    """
    power = _power(samples)
    if signal_bin is None:
        signal_bin = int(np.argmax(power))
    _check_bin(power, signal_bin)

    spurs = np.delete(power, [0, signal_bin])
    largest = spurs.max()
    if power[signal_bin] <= 0.0 or largest <= 0.0:
        raise ValueError("the record has no signal or no spur to compare")
    return float(10.0 * np.log10(power[signal_bin] / largest))


def sndr_db(samples, signal_bin):
    """Signal to noise and distortion of a coherent record, in dB.

    The signal is signal_bin alone and the noise every other bin but DC. As for
    sfdr_db, no window is applied.
    """
    power = _power(samples)
    _check_bin(power, signal_bin)

    # the Nyquist bin of an even record has no mirror image, so it counts once where others count twice
    if len(samples) % 2 == 0:
        power[-1] /= 2
    noise = power.sum() - power[signal_bin]
    if power[signal_bin] <= 0.0 or noise <= 0.0:
        raise ValueError("the record has no signal or no noise to compare")
    return float(10.0 * np.log10(power[signal_bin] / noise))


def enob(sndr):
    """Effective number of bits from an SNDR in dB, with no allowance for a sine below full scale."""
    return (sndr - 1.76) / 6.02
