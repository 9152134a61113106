import pytest

from wacon import weights
from wacon.weights import LSB


def ladder(radix=1.87, first=0.54):
    return [first / radix ** index for index in range(11)]


def convert(volts, step_one, step_zero, gain=1.0, offset=0.0):
    """An ideal SAR on a ladder with unequal steps each way, and a comparator offset."""
    residue = gain * volts + offset
    decisions = []
    for one, zero in zip(step_one, step_zero):
        bit = int(residue > 0)
        decisions.append(bit)
        residue += -one if bit else zero
    decisions.append(int(residue > 0))
    return decisions


@pytest.mark.parametrize("swap", [False, True])
def test_bringup_recovers_the_input(swap):
    step_one = ladder()
    step_zero = [step * (1.004 if index % 2 else 0.997) for index, step in enumerate(step_one)]
    if swap:
        step_one, step_zero = step_zero, step_one
    gain, offset = 0.97, 0.006
    weight, code_offset = weights.bringup(step_one, step_zero, gain, threshold=-offset / gain)
    for volts in (-1.0, -0.3, 0.0, 0.27, 0.95):
        decisions = convert(volts, step_one, step_zero, gain, offset)
        assert weights.estimate(decisions, weight, code_offset) == pytest.approx(512 + volts / LSB, abs=0.6)


def test_bringup_weights_scale_with_steps():
    step = ladder()
    weight, _ = weights.bringup(step, step, 1.0, 0.0)
    assert weight[0] == pytest.approx(2 * step[0] / LSB)
    assert weight[11] == pytest.approx(step[10] / LSB)
    doubled, _ = weights.bringup([2 * s for s in step], [2 * s for s in step], 1.0, 0.0)
    assert doubled[3] == pytest.approx(2 * weight[3])


def test_threshold_moves_offset_the_right_way():
    step = ladder()
    _, centred = weights.bringup(step, step, 1.0, 0.0)
    _, shifted = weights.bringup(step, step, 1.0, 0.01)
    assert shifted - centred == pytest.approx(0.01 / LSB)


def test_a_weight_off_by_two_misses():
    step = ladder()
    weight, offset = weights.bringup(step, step, 1.0, 0.0)
    weight[2] *= 2
    volts = 0.4
    decisions = convert(volts, step, step)
    assert decisions[2] == 1
    assert abs(weights.estimate(decisions, weight, offset) - (512 + volts / LSB)) > 10


@pytest.mark.parametrize("bad", [
    dict(step_one=ladder()[:10]),
    dict(step_one=[float("nan")] + ladder()[1:]),
    dict(step_zero=["x"] + ladder()[1:]),
    dict(step_one=[-0.5] + ladder()[1:]),
    dict(gain=0.0),
])
def test_garbled_steps_fail(bad):
    arguments = dict(step_one=ladder(), step_zero=ladder(), gain=1.0, threshold=0.0) | bad
    with pytest.raises(ValueError):
        weights.bringup(**arguments)


def test_nominal_weights_span_the_codes():
    weight, offset = weights.nominal()
    assert weight[0] / weight[1] == pytest.approx(1.8)
    assert sum(weight) == pytest.approx(1024)
    assert offset == pytest.approx(0)


def test_fixed_point_code_rounds_and_saturates():
    steps, offset = weights.fixed([512.0, 256.0] + [0.5] * 10, -0.03125)
    assert steps[:2] == [8192, 4096] and offset == 0
    assert weights.code([0, 1] + [0] * 10, steps, 8) == 257
    assert weights.code([0, 1] + [0] * 10, steps, 7) == 256
    assert weights.code([1] * 12, steps, 0) == 773
    assert weights.code([1] * 12, [16383] * 12, 0) == 1023
    assert weights.code([0] * 12, steps, -400) == 0


def test_pins_out_of_range_fail():
    with pytest.raises(ValueError):
        weights.fixed([1024.0] + [1.0] * 11, 0)
    with pytest.raises(ValueError):
        weights.fixed([1.0] * 12, 1024.0)
    with pytest.raises(ValueError):
        weights.code([1, 0, 2] + [0] * 9, [1] * 12, 0)
