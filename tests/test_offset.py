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
    low, high = sorted([sign * 7.998e-2, sign * 8.0e-2])
    pinned = f"threshold = {sign * 7.999e-2}\ntrim_low = {low}\ntrim_high = {high}\n"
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
