import pytest

from wacon import codes, converter, ngspice
from wacon.weights import LSB, nominal


def test_inputs_span_ninety_percent():
    assert codes.INPUTS[0] == pytest.approx(-0.972) and codes.INPUTS[-1] == pytest.approx(0.972)
    assert len(codes.INPUTS) == 8


def test_ideal_codes_have_no_error():
    perfect = [codes.ideal(volts) for volts in codes.INPUTS]
    assert codes.code_error(perfect) == pytest.approx(0)


@pytest.mark.parametrize("where", [0, 7])
def test_worst_error_is_found_either_end(where):
    near = [codes.ideal(volts) + 0.3 for volts in codes.INPUTS]
    near[where] -= 2.1
    assert codes.code_error(near) == pytest.approx(1.8)


def test_error_scales_with_lsb():
    doubled = [512 + 2 * (codes.ideal(volts) - 512) for volts in codes.INPUTS]
    assert codes.code_error(doubled) == pytest.approx(0.972 / LSB)


def test_garbled_codes_fail():
    with pytest.raises(ValueError):
        codes.code_error([512] * 7)
    with pytest.raises(ValueError):
        codes.code_error([512] * 7 + [float("nan")])
    with pytest.raises(ValueError):
        codes.code_error([512] * 7 + ["512"])


def test_raw_codes_use_radix_weights():
    weights, _ = nominal()
    assert codes.raw_codes([[1] + [0] * 11]) == [round(weights[0])]
    assert codes.raw_codes([[1] * 12, [0] * 12]) == [1023, 0]


def test_offset_sign():
    weights = [1.0] * 12
    records = [[1] * 3 + [0] * 9, [1] * 5 + [0] * 7]
    inputs = [(3 + 0.5 - 512) * LSB, (5 + 0.5 - 512) * LSB]
    assert codes.input_offset(records, inputs, weights, 0.0) == pytest.approx(-0.5 * LSB)
    assert codes.input_offset(records, inputs, weights, 1.0) == pytest.approx(0.5 * LSB)
    with pytest.raises(ValueError):
        codes.input_offset(records, inputs[:1], weights, 0.0)


WEIGHTS = [300.0, 160.0, 85.0, 45.0, 24.0, 13.0, 7.0, 3.75, 2.0, 1.0625, 0.5625, 0.3125]


@pytest.mark.parametrize("swap", [False, True])
def test_sum_difference_finds_the_widest_pair(swap):
    first = [[1] + [0] * 11, [0, 1] + [0] * 10, [0] * 11 + [1]]
    second = [[1] + [0] * 11, [0, 0, 1] + [0] * 9, [0] * 12]
    if swap:
        first, second = second, first
    # 160 against 85 in the second pair, 0.3125 in the third
    assert codes.sum_difference(first, second, WEIGHTS, -12.5) == pytest.approx(75.0)
    assert codes.sum_difference(first[2:], second[2:], WEIGHTS, 7.0) == pytest.approx(0.3125)
    assert codes.sum_difference(first, first, WEIGHTS, 3.0) == 0


def test_sum_difference_needs_matching_records():
    with pytest.raises(ValueError, match="records"):
        codes.sum_difference([[0] * 12], [[0] * 12, [1] * 12], WEIGHTS, 0.0)
    with pytest.raises(ValueError, match="records"):
        codes.sum_difference([], [], WEIGHTS, 0.0)
    with pytest.raises(ValueError, match="decisions"):
        codes.sum_difference([[0] * 11], [[0] * 12], WEIGHTS, 0.0)


def test_power_counts_every_source():
    assert codes.power([(1.8, -50e-6), (1.5, -10e-6), (0.3, 20e-6)]) == pytest.approx(90e-6 + 15e-6 + 6e-6)
    with pytest.raises(ValueError):
        codes.power([(1.8, float("nan"))])


def found(frames=8, level=1.8):
    values = {f"strobe{frame}": frame * 1e-6 for frame in range(1, frames + 1)}
    for frame in range(1, frames + 1):
        bits = f"{frame * 100:010b}" + f"{frame:012b}"
        for name, bit in zip(converter.CODE_BITS + converter.RAW_BITS, bits):
            values[f"f{frame}_{name}"] = level * int(bit)
    return values


def test_records_read_each_strobe():
    result, decisions = converter.records(found(), 8, 1.8, "here")
    assert result == [100 * frame for frame in range(1, 9)]
    assert decisions[2] == [0] * 10 + [1, 1]


def test_short_or_long_runs_fail():
    with pytest.raises(ngspice.SimulationError, match="strobe8"):
        converter.records(found(frames=7), 8, 1.8, "here")
    extra = found(frames=9)
    with pytest.raises(ngspice.SimulationError, match="more than 8"):
        converter.records(extra, 8, 1.8, "here")


def test_undecided_level_fails():
    values = found()
    values["f3_code4"] = 0.9
    with pytest.raises(ngspice.SimulationError, match="logic level"):
        converter.records(values, 8, 1.8, "here")


def inner_extremes(lows, highs):
    values = {}
    for node, low, high in zip(converter.INNER_NODES, lows, highs):
        values[f"inner_{node}_min"], values[f"inner_{node}_max"] = low, high
    return values


@pytest.mark.parametrize("low_at, high_at", [(0, 19), (19, 0)])
def test_inner_node_extremes_either_end(low_at, high_at):
    lows, highs = [0.6] * 20, [1.2] * 20
    lows[low_at], highs[high_at] = 0.35, 1.41
    lows[high_at], highs[low_at] = 0.41, 1.35
    low, low_node, high, high_node = converter.inner_node_range(inner_extremes(lows, highs), converter.INNER_NODES, "here")
    assert (low, high) == (0.35, 1.41)
    assert (low_node, high_node) == (converter.INNER_NODES[low_at], converter.INNER_NODES[high_at])


def test_missing_inner_node_fails():
    values = inner_extremes([0.6] * 20, [1.2] * 20)
    del values["inner_n11_max"]
    with pytest.raises(ngspice.SimulationError, match="inner_n11_max"):
        converter.inner_node_range(values, converter.INNER_NODES, "here")
    with pytest.raises(ValueError):
        converter.inner_node_range(values, [], "here")


def test_inner_node_cards_read_a_nested_node_after_the_ramp(tmp_path):
    # the dip to -0.5 V comes before start and must not count
    cards = ["inner nodes",
             ".subckt ladder", "vnode p2 0 pwl(0 -0.5 10n -0.5 11n 0.9 30n 0.9 31n 1.45 40n 1.45 41n 0.27)",
             "rn7 n7 0 1k", "in7 0 n7 dc 1.1m", ".ends",
             ".subckt core", "xdac ladder", ".ends",
             "xadc core", ".control", "tran 0.1n 60n", *converter.inner_node_cards(["p2", "n7"], 20e-9), ".endc", ".end", ""]
    path = tmp_path / "inner.sp"
    path.write_text("\n".join(cards))
    found = ngspice.values(ngspice.run(path))
    low, low_node, high, high_node = converter.inner_node_range(found, ["p2", "n7"], path)
    assert (low_node, high_node) == ("p2", "p2")
    assert low == pytest.approx(0.27, abs=1e-6) and high == pytest.approx(1.45, abs=1e-6)
    assert found["inner_n7_min"] == pytest.approx(1.1, abs=1e-6) and found["inner_n7_max"] == pytest.approx(1.1, abs=1e-6)
