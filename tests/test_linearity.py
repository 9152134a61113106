import numpy as np
import pytest

from wacon.linearity import dnl_inl
from wacon.spectrum import enob, sndr_db

LENGTH = 8192
SIGNAL_BIN = 3687


def quantise(widths, step=1 / 64):
    """Codes of a ramp past both ends of a quantiser whose codes 1 to 1022 have these widths in LSB."""
    transitions = np.concatenate([[0.0], np.cumsum(widths)])
    ramp = np.arange(-3, transitions[-1] + 3, step) + step / 2
    return np.searchsorted(transitions, ramp, side="right")


def sine(amplitude, bin_number=SIGNAL_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_number * np.arange(LENGTH) / LENGTH + phase)


# code density
def test_ideal_quantiser_is_flat():
    result = dnl_inl(quantise(np.ones(1022), step=1 / 50.3))
    assert result.worst_dnl < 0.05 and result.worst_inl < 0.05
    assert result.missing == []
    assert np.isnan(result.dnl[0]) and np.isnan(result.dnl[1023])
    assert result.inl[1022] == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("narrow", [301, 299])
def test_wide_code_beside_a_narrow_one(narrow):
    widths = np.ones(1022)
    widths[300 - 1] = 2.0
    widths[narrow - 1] = 0.5
    result = dnl_inl(quantise(widths))
    assert result.dnl[300] == pytest.approx(1.0, abs=0.01)
    assert result.dnl[narrow] == pytest.approx(-0.5, abs=0.01)
    assert result.worst_dnl == pytest.approx(1.0, abs=0.01)
    assert result.missing == []


@pytest.mark.parametrize("code", [1, 500, 1022])
def test_missing_code_counts(code):
    widths = np.ones(1022)
    widths[code - 1] = 0.0
    result = dnl_inl(quantise(widths))
    assert result.dnl[code] == pytest.approx(-1.0, abs=0.01)
    assert result.missing == [code]
    assert result.worst_dnl == pytest.approx(1.0, abs=0.01)


def test_garbled_codes_fail():
    good = quantise(np.ones(1022))
    with pytest.raises(ValueError, match="not an integer"):
        dnl_inl(np.where(good == 7, np.nan, good))
    with pytest.raises(ValueError, match="not an integer"):
        dnl_inl(np.where(good == 7, 7.5, good))
    with pytest.raises(ValueError, match="one row"):
        dnl_inl(np.stack([good, good]))
    with pytest.raises(ValueError, match="outside 0 to 1023"):
        dnl_inl(np.append(good, 1024))
    with pytest.raises(ValueError, match="outside 0 to 1023"):
        dnl_inl(np.append(good, -1))
    with pytest.raises(ValueError, match="not a number"):
        dnl_inl(good.astype(str))
    with pytest.raises(ValueError, match="at least 4096"):
        dnl_inl(quantise(np.ones(1022), step=1 / 3))


@pytest.mark.parametrize("end", [0, 1023])
def test_record_missing_an_end_code_fails(end):
    codes = quantise(np.ones(1022))
    with pytest.raises(ValueError, match="full scale"):
        dnl_inl(codes[codes != end])


# sndr
def test_ideal_quantised_sine():
    codes = np.round(512 + sine(512 * 10 ** (-1 / 20)))
    sndr = sndr_db(codes, SIGNAL_BIN)
    assert sndr == pytest.approx(6.02 * 10 + 1.76 - 1, abs=0.3)
    assert enob(sndr) == pytest.approx(10 - 1 / 6.02, abs=0.05)


def test_sine_in_known_noise():
    sigma = np.sqrt(0.5) * 10 ** (-50 / 20)
    noise = np.random.default_rng(7).normal(0.0, sigma, LENGTH)
    full = sndr_db(sine(1.0) + noise, SIGNAL_BIN)
    assert full == pytest.approx(50.0, abs=0.2)
    assert full - sndr_db(sine(0.5) + noise, SIGNAL_BIN) == pytest.approx(20 * np.log10(2), abs=0.05)


@pytest.mark.parametrize("signal_bin", [0, LENGTH // 2 + 1, 3687.5])
def test_signal_bin_out_of_range_fails(signal_bin):
    with pytest.raises(ValueError):
        sndr_db(sine(1.0), signal_bin)


def test_garbled_sine_fails():
    record = sine(1.0)
    with pytest.raises(ValueError):
        sndr_db(np.stack([record, record]), SIGNAL_BIN)
    record[5] = np.nan
    with pytest.raises(ValueError):
        sndr_db(record, SIGNAL_BIN)
