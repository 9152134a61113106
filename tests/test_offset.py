import statistics

import pytest

from wacon import characterise, ngspice, offset, spread

BISECTION = """
Circuit: core offset
decision            =  1.799e+00
threshold = -6.962890625e-03
trim_low = -6.972656250e-03
trim_high = -6.953125000e-03
"""


def test_bisection_is_read_with_its_bounds():
    threshold, low, high = characterise.read_bisection(BISECTION, "here")
    assert (threshold, low, high) == pytest.approx((-6.962890625e-3, -6.97265625e-3, -6.953125e-3))


def test_offset_is_the_negative_threshold():
    figures = offset.figures(-6.96e-3, -6.97e-3, -6.95e-3)
    assert figures["offset_mv"] == pytest.approx(6.96)
    assert figures["offset_low_mv"] == pytest.approx(6.95) and figures["offset_high_mv"] == pytest.approx(6.97)


def test_missing_bound_fails():
    with pytest.raises(ngspice.SimulationError, match="trim_high"):
        characterise.read_bisection(BISECTION.replace("trim_high", "trim_top"), "here")


def test_failed_decision_read_fails():
    with pytest.raises(ngspice.SimulationError, match="decision"):
        characterise.read_bisection(BISECTION + " meas tran decision find v(cmp) at=3e-07 failed!\n", "here")


@pytest.mark.parametrize("sign", [1, -1])
def test_threshold_at_the_end_of_the_span_fails(sign):
    span = characterise.TRIM_SPAN
    low, high = sorted([sign * 0.99975 * span, sign * span])
    pinned = f"threshold = {sign * 0.9999 * span}\ntrim_low = {low}\ntrim_high = {high}\n"
    with pytest.raises(ngspice.SimulationError, match="outside"):
        characterise.read_bisection(pinned, "here")


def test_threshold_outside_its_bounds_fails():
    with pytest.raises(ngspice.SimulationError, match="bounds"):
        characterise.read_bisection(BISECTION.replace("threshold = -6.9", "threshold = 6.9"), "here")


def test_spread_of_a_known_set():
    values = [4.0, -2.0, 1.0, 7.0, -5.0]
    figures = spread.summary(values)
    assert figures["mean"] == pytest.approx(1.0)
    assert figures["sigma"] == pytest.approx((90 / 4) ** 0.5)
    assert figures["min"] == -5.0 and figures["max"] == 7.0
    assert spread.summary(values[::-1]) == figures
    assert spread.summary([2 * value for value in values])["sigma"] == pytest.approx(2 * figures["sigma"])


def test_three_sigma_low_of_a_known_set():
    values = [4.0, -2.0, 1.0, 7.0, -5.0]
    assert spread.three_sigma_low(values) == pytest.approx(1.0 - 3 * (90 / 4) ** 0.5)
    assert spread.three_sigma_low(values[::-1]) == pytest.approx(spread.three_sigma_low(values))
    assert spread.three_sigma_low([1.12, 1.12]) == pytest.approx(1.12)


def test_floor_fails_below_three_sigma(tmp_path, capsys):
    write_samples(tmp_path, "fast_hot", [1.120, 1.118, 1.122])
    arguments = ["corners", str(tmp_path), "offset", "offset_mv", "--corners", "fast_hot", "--samples", "3", "--unit", "V"]
    assert spread.main(arguments + ["--floor", "1.112"]) == 0
    assert "1.1140 V against 1.112 V, met" in capsys.readouterr().out
    assert spread.main(arguments + ["--floor", "1.115"]) == 1
    assert "missed" in capsys.readouterr().out


def test_spread_needs_finite_values():
    with pytest.raises(spread.SpreadError):
        spread.summary([1.0])
    with pytest.raises(spread.SpreadError):
        spread.summary([1.0, float("nan"), 2.0])


def write_samples(folder, corner, values):
    for seed, value in enumerate(values, 1):
        run = folder / "spec" / "offset" / f"{corner}_sample_{seed}"
        run.mkdir(parents=True)
        (run / "command.log").write_text(f"offset_mv = {value}\noffset_low_mv = 0\noffset_high_mv = 0\n")


def test_samples_are_read_seed_by_seed(tmp_path):
    write_samples(tmp_path, "fast_hot", [3.5, -1.25, 8])
    found = spread.sample_values(tmp_path, "offset", "offset_mv", "fast_hot", 3)
    assert found == [(1, 3.5), (2, -1.25), (3, 8.0)]
    text = spread.corner_table("offset_mv", "mV", {"fast_hot": found})
    assert f"| sigma | {statistics.stdev([3.5, -1.25, 8]):.3f} |" in text
    assert "| 2 | -1.250 |" in text


def test_missing_sample_fails(tmp_path):
    write_samples(tmp_path, "slow_cold", [1.0, 2.0])
    with pytest.raises(spread.SpreadError, match="sample_3"):
        spread.sample_values(tmp_path, "offset", "offset_mv", "slow_cold", 3)
    assert spread.main(["corners", str(tmp_path), "offset", "offset_mv", "--corners", "slow_cold", "--samples", "3"]) == 1


@pytest.mark.parametrize("value", ["abc", "nan", "1.5.2", ""])
def test_non_numeric_sample_fails(tmp_path, value):
    write_samples(tmp_path, "slow_cold", [1.0, value])
    with pytest.raises(spread.SpreadError):
        spread.sample_values(tmp_path, "offset", "offset_mv", "slow_cold", 2)


def test_last_printed_value_counts(tmp_path):
    log = tmp_path / "command.log"
    log.write_text("offset_mv = 1\noffset_mv = -2.5e-1\n")
    assert spread.read_figure(log, "offset_mv") == -0.25
    with pytest.raises(spread.SpreadError, match="offset_high_mv"):
        spread.read_figure(log, "offset_high_mv")


def measured(step_one, step_zero, gain=0.9, threshold=0.0):
    return {"step_one": step_one, "step_zero": step_zero, "gain": gain, "threshold": threshold}


def test_range_is_the_span_over_the_gain():
    ladder = characterise.dac_range(measured([0.6, 0.3, 0.108], [0.5, 0.4, 0.108]))
    assert ladder["span_one"] == pytest.approx(1.12) and ladder["span_zero"] == pytest.approx(1.12)
    assert ladder["range"] == pytest.approx(1.12)
    assert characterise.dac_range(measured([0.504], [0.504], gain=0.45))["range"] == pytest.approx(1.12)


@pytest.mark.parametrize("one, zero, side", [(1.008, 1.035, "one"), (1.035, 1.008, "zero")])
def test_range_takes_the_shorter_side(one, zero, side):
    ladder = characterise.dac_range(measured([one], [zero], gain=0.9))
    assert ladder["range"] == pytest.approx(min(one, zero) / 0.9)
    assert ladder["range"] == pytest.approx(ladder[f"span_{side}"])


def test_offset_takes_range_from_the_ones():
    # a threshold of -5 mV is an offset of +5 mV, which the decisions of 1 must cover
    ladder = characterise.dac_range(measured([1.0], [1.0], gain=1.0, threshold=-5e-3))
    assert ladder["offset"] == pytest.approx(5e-3)
    assert ladder["range"] == pytest.approx(0.995)
    flipped = characterise.dac_range(measured([1.0], [1.0], gain=1.0, threshold=5e-3))
    assert flipped["range"] == pytest.approx(0.995)
    assert characterise.dac_range(measured([1.0], [1.02], gain=1.0, threshold=-5e-3))["range"] == pytest.approx(0.995)
    assert characterise.dac_range(measured([1.02], [1.0], gain=1.0, threshold=-5e-3))["range"] == pytest.approx(1.005)


@pytest.mark.parametrize("gain", [0.0, -0.9, float("nan")])
def test_range_needs_a_positive_gain(gain):
    with pytest.raises(ValueError, match="gain"):
        characterise.dac_range(measured([1.0], [1.0], gain=gain))


def test_range_needs_every_figure():
    broken = measured([1.0], [1.0])
    del broken["threshold"]
    with pytest.raises(KeyError, match="threshold"):
        characterise.dac_range(broken)
