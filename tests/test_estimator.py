from pathlib import Path

import numpy as np
import pytest

from wacon import estimator, weights
from wacon.weights import LSB, MID

CASES = Path(__file__).parent / "cases"
LADDER = [0.54 / 1.87 ** index for index in range(11)]
PATTERN = [1.03, 0.98, 1.02, 0.97, 1.01, 0.99, 1.02, 0.98, 1.03, 0.97, 1.02]
COMPARATOR_OFFSET = 0.004


def steps(pattern):
    step_one = [step * scale for step, scale in zip(LADDER, pattern)]
    step_zero = [step * (1.002 if index % 2 else 0.997) for index, step in enumerate(step_one)]
    return step_one, step_zero


def convert(volts, step_one, step_zero, offset=COMPARATOR_OFFSET):
    """An ideal SAR over a whole ramp at once, as convert in test_weights."""
    residue = np.asarray(volts, dtype=float) + offset
    decisions = []
    for one, zero in zip(step_one, step_zero):
        bit = residue > 0
        decisions.append(bit)
        residue = np.where(bit, residue - one, residue + zero)
    decisions.append(residue > 0)
    return np.array(decisions, dtype=int).T


def planted(step_one, step_zero):
    return weights.bringup(step_one, step_zero, 1.0, threshold=-COMPARATOR_OFFSET)


def ramp(span=1.08, count=8192):
    return np.linspace(-span, span, count)


def centred(decisions, weight, offset):
    """Inputs at the centre of each decision's cell, so the records carry no quantisation error."""
    return (offset + decisions @ np.array(weight) - MID) * LSB


def write_record(path, inputs, decisions, codes):
    lines = [f"samples {len(inputs)}"]
    lines += [f"{volts:.9f} {''.join(map(str, bits))} {code}" for volts, bits, code in zip(inputs, decisions, codes)]
    path.write_text("\n".join(lines) + "\n")


# exact records
@pytest.mark.parametrize("pattern", [PATTERN, PATTERN[::-1]])
def test_fit_returns_planted_weights(pattern):
    step_one, step_zero = steps(pattern)
    weight, offset = planted(step_one, step_zero)
    decisions = convert(ramp(), step_one, step_zero)
    inputs = centred(decisions, weight, offset)

    fitted, fitted_offset, clipped = estimator.fit(inputs, decisions)
    assert clipped == 0
    assert fitted == pytest.approx(weight, abs=1e-6)
    assert fitted_offset == pytest.approx(offset, abs=1e-6)
    assert estimator.residual(inputs, decisions, fitted, fitted_offset)[1] < 1e-6


# quantised ramp
# The least-squares optimum on a real ramp is not the planted set. The residue after the last
# step is not spread evenly over its cell, so the fit lowers the last weights by up to 0.08 LSB
# and raises the offset by about 0.1 LSB to make up for them.
@pytest.mark.parametrize("pattern", [
    PATTERN,
    pytest.param(PATTERN[::-1], marks=pytest.mark.xfail(
        strict=True, reason="the offset lands 0.104 LSB from the planted one, just outside 0.1 LSB")),
])
def test_fit_on_a_quantised_ramp(pattern):
    step_one, step_zero = steps(pattern)
    weight, offset = planted(step_one, step_zero)
    volts = ramp()
    decisions = convert(volts, step_one, step_zero)

    fitted, fitted_offset, _ = estimator.fit(volts, decisions)
    assert fitted == pytest.approx(weight, abs=0.1)
    rms, worst = estimator.residual(volts, decisions, fitted, fitted_offset)
    assert rms < 0.15 and worst < 0.3
    assert fitted_offset == pytest.approx(offset, abs=0.1)


# a weight off by a factor of two
# A doubled step makes the next decision the inverse of its own (see the test below), so the
# doubled weight is planted in the inputs of the nominal ladder's records instead.
@pytest.mark.parametrize("factor", [2.0, 0.5])
def test_a_weight_off_by_two_is_found(factor):
    nominal, offset = planted(LADDER, LADDER)
    weight = list(nominal)
    weight[2] *= factor
    decisions = convert(ramp(), LADDER, LADDER)

    fitted, _, _ = estimator.fit(centred(decisions, weight, offset), decisions)
    assert fitted[2] == pytest.approx(weight[2], abs=0.1)
    assert fitted[2] / nominal[2] == pytest.approx(factor, rel=0.01)
    assert fitted[1] / nominal[1] == pytest.approx(1.0, rel=0.01)


def test_a_halved_step_is_found():
    nominal, _ = planted(LADDER, LADDER)
    halved = list(LADDER)
    halved[2] /= 2
    weight, offset = planted(halved, halved)
    decisions = convert(ramp(), halved, halved)

    fitted, _, _ = estimator.fit(centred(decisions, weight, offset), decisions)
    assert fitted[2] == pytest.approx(weight[2], abs=0.1)
    assert fitted[2] / nominal[2] == pytest.approx(0.5, rel=0.01)

    # on a real ramp the later steps cannot cover the residue, and the fit leaves errors of many LSB
    volts = ramp()
    fitted, fitted_offset, _ = estimator.fit(volts, decisions)
    assert estimator.residual(volts, decisions, fitted, fitted_offset)[1] > 5


def test_a_doubled_step_fails_the_fit():
    doubled = list(LADDER)
    doubled[2] *= 2
    decisions = convert(ramp(), doubled, doubled)
    assert np.all(decisions[:, 3] == 1 - decisions[:, 2])
    with pytest.raises(ValueError, match=r"decisions \[3, 4\] are tied"):
        estimator.fit(ramp(), decisions)


# clipped tails
def test_clipped_records_are_dropped_and_counted():
    step_one, step_zero = steps(PATTERN)
    spacing = 2 * 1.08 / 8191
    volts = np.arange(-1.3, 1.3, spacing)
    decisions = convert(volts, step_one, step_zero)
    beyond_top = volts + COMPARATOR_OFFSET > sum(step_one)
    beyond_bottom = volts + COMPARATOR_OFFSET <= -sum(step_zero)
    inside = ~(beyond_top | beyond_bottom)
    assert beyond_top.sum() > 50 and beyond_bottom.sum() > 50

    fitted, fitted_offset, clipped = estimator.fit(volts, decisions)
    assert clipped == beyond_top.sum() + beyond_bottom.sum()
    inner, inner_offset, inner_clipped = estimator.fit(volts[inside], decisions[inside])
    assert inner_clipped == 0
    assert fitted == pytest.approx(inner, abs=1e-9) and fitted_offset == pytest.approx(inner_offset, abs=1e-9)


# unfit records
def test_too_few_records_fail():
    step_one, step_zero = steps(PATTERN)
    volts = ramp(count=63)
    with pytest.raises(ValueError, match="at least 64"):
        estimator.fit(volts, convert(volts, step_one, step_zero))


def test_a_decision_that_never_changes_fails():
    step_one, step_zero = steps(PATTERN)
    volts = ramp()
    decisions = convert(volts, step_one, step_zero)
    decisions[:, 10] = 0
    with pytest.raises(ValueError, match=r"never change: \[11\]"):
        estimator.fit(volts, decisions)


def test_garbled_decisions_fail():
    volts = ramp()
    decisions = convert(volts, *steps(PATTERN))
    with pytest.raises(ValueError):
        estimator.fit(volts, decisions[:, :11])
    decisions[5, 3] = 2
    with pytest.raises(ValueError):
        estimator.fit(volts, decisions)


# record file
def test_record_file_round_trip(tmp_path):
    step_one, step_zero = steps(PATTERN)
    weight, offset = planted(step_one, step_zero)
    volts = ramp(count=1024)
    decisions = convert(volts, step_one, step_zero)
    codes = np.clip(np.floor(offset + decisions @ np.array(weight) + 0.5), 0, 1023).astype(int)
    write_record(tmp_path / "record", volts, decisions, codes)

    inputs, read_decisions, read_codes = estimator.read_record(tmp_path / "record")
    assert inputs == pytest.approx(volts, abs=1e-9)
    assert np.array_equal(read_decisions, decisions) and np.array_equal(read_codes, codes)
    fitted, _, _ = estimator.fit(inputs, read_decisions)
    assert fitted == pytest.approx(weight, abs=0.1)


@pytest.mark.parametrize("name, message", [
    ("record_truncated", r"record_truncated:9: expected"),
    ("record_nonnumeric", r"record_nonnumeric:6: not a number"),
])
def test_damaged_case_files_fail(name, message):
    with pytest.raises(ValueError, match=message):
        estimator.read_record(CASES / name)


@pytest.mark.parametrize("text, message", [
    ("", "empty file"),
    ("samples 3\n0.1 100100010001 559\n0.2 100100010001 559\n", "2 records, expected 3"),
    ("samples 2\n0.1 100100010001 559\n0.2 100100010001 55", ":3: last line is cut"),
    ("samples 1\n0.1 10010001000 559\n", ":2: raw must be 12"),
    ("samples 1\n0.1 100100010002 559\n", ":2: raw must be 12"),
    ("samples 1\n0.1 100100010001 1024\n", ":2: code 1024"),
    ("samples 1\n0.1 100100010001 559\n0.2 100100010001 559\n", ":3: more than 1"),
    ("samples x\n0.1 100100010001 559\n", ":1: expected 'samples N'"),
])
def test_bad_record_files_fail(tmp_path, text, message):
    path = tmp_path / "record"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        estimator.read_record(path)


def test_missing_record_file_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        estimator.read_record(tmp_path / "absent")
