from pathlib import Path

import numpy as np
import pytest

from wacon import stimulus, stress

CASES = Path(__file__).parent / "cases"


def write_raw(path, columns, points=None, cut=0):
    """An ngspice binary raw file: columns maps a vector name to its values, time first."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype="<f8") for name in names])
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or data.shape[0]}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if index == 0 else 'voltage'}" for index, name in enumerate(names)]
    body = data.tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])
    return path


def triangle(peak=1.0, rise=1e-9):
    return np.array([0.0, rise, 2 * rise]), np.array([0.0, peak, 0.0])


# device list

def test_listing_gives_each_device_with_its_nodes():
    found = stress.devices((CASES / "stress_listing.txt").read_text())
    by_name = {device.name: device for device in found}
    assert len(found) == 6
    assert by_name["xadc.xsp.xswitch"] == ("xadc.xsp.xswitch", "n", "xadc.topp", "xadc.xsp.gate", "vinp", "0")
    assert by_name["xadc.xsp.xcharge"].polarity == "p" and by_name["xadc.xsp.xcharge"].body == "xadc.xsp.top"
    assert by_name["xadc.xdac.x51"].polarity == "n" and by_name["xadc.xdac.x51"].source == "xadc.xdac.p9"
    assert by_name["xadc.xbsm.x0"].gate == "xadc.xbsm.a_27_47#"
    assert stress.nodes(found)[0] == "vcm" and "0" not in stress.nodes(found)


def test_listing_interrupted_by_a_warning_fails():
    with pytest.raises(stress.StressError, match="not a kit nfet or pfet"):
        stress.devices((CASES / "stress_listing_garbled.txt").read_text())


def test_listing_without_devices_or_with_too_few_nodes_fails():
    with pytest.raises(stress.StressError, match="no MOSFET"):
        stress.devices("  9232 : vdda vdda 0 1.8\n")
    with pytest.raises(stress.StressError, match="fewer than four nodes"):
        stress.devices("  2494 : m.xadc.xsp.xswitch.msky130_fd_pr__nfet_01v8 xadc.topp l=0.15 w=6\n")


def test_a_block_missing_from_the_listing_fails():
    found = stress.devices((CASES / "stress_listing.txt").read_text())
    stress.check_blocks(found, ["xadc.xsp.", "xadc.xdac."])
    with pytest.raises(stress.StressError, match="xadc.xcmp."):
        stress.check_blocks(found, ["xadc.xsp.", "xadc.xcmp."])


# waveforms

def test_raw_file_is_read_by_name(tmp_path):
    path = write_raw(tmp_path / "a.raw", {"time": [0, 1e-9, 2e-9], "v(vinp)": [0.1, 0.2, 0.3], "v(xadc.xbsm.a_27_47#)": [1.8, 0.9, 0.0]})
    time, voltages = stress.read_raw(path)
    assert time.tolist() == [0, 1e-9, 2e-9]
    assert voltages["vinp"].tolist() == [0.1, 0.2, 0.3]
    assert voltages["xadc.xbsm.a_27_47#"].tolist() == [1.8, 0.9, 0.0]
    assert stress.node_voltage(voltages, "0", 3).tolist() == [0, 0, 0]
    with pytest.raises(stress.StressError, match="xadc.topp"):
        stress.node_voltage(voltages, "xadc.topp", 3)


def test_truncated_or_garbled_raw_file_fails(tmp_path):
    columns = {"time": [0, 1e-9, 2e-9], "v(vinp)": [0.1, 0.2, 0.3]}
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(write_raw(tmp_path / "cut.raw", columns, cut=8))
    with pytest.raises(stress.StressError, match="bytes of data"):
        stress.read_raw(write_raw(tmp_path / "count.raw", columns, points=4))
    (tmp_path / "text.raw").write_text("Title: test\nNo. Variables: 2\n")
    with pytest.raises(stress.StressError, match="no binary section"):
        stress.read_raw(tmp_path / "text.raw")
    with pytest.raises(stress.StressError, match="not finite"):
        stress.read_raw(write_raw(tmp_path / "nan.raw", {"time": [0, 1e-9], "v(vinp)": [0.1, float("nan")]}))
    with pytest.raises(stress.StressError, match="time does not advance"):
        stress.read_raw(write_raw(tmp_path / "back.raw", {"time": [0, 2e-9, 1e-9], "v(vinp)": [0, 0, 0]}))


# persistence

def test_triangle_holds_its_peak_less_half_the_hold_times_the_slope():
    time, values = triangle(peak=1.0, rise=1e-9)
    level, start = stress.sustained(time, values, hold=0.1e-9)
    assert level == pytest.approx(0.95, abs=1e-9)
    assert start == pytest.approx(0.95e-9, abs=1e-15)


def test_uneven_points_give_the_same_answer():
    time = np.array([0, 0.13, 0.4, 0.77, 1.0, 1.21, 1.5, 2.0]) * 1e-9
    values = np.interp(time, *triangle(peak=2.0))
    level, _ = stress.sustained(time, values, hold=0.2e-9)
    assert level == pytest.approx(1.8, abs=1e-9)


def test_pulse_counts_only_when_it_lasts_the_hold():
    def pulse(width):
        time = np.array([0, 1, 1, 1 + width, 1 + width, 3]) * 1e-9
        return time, np.array([0, 0, 2.5, 2.5, 0.5, 0.5])

    assert stress.sustained(*pulse(0.12), hold=0.1e-9)[0] == pytest.approx(2.5)
    assert stress.sustained(*pulse(0.06), hold=0.1e-9)[0] == pytest.approx(0.5)


def test_record_shorter_than_the_hold_or_garbled_fails():
    with pytest.raises(stress.StressError, match="shorter"):
        stress.sustained([0, 0.05e-9], [1, 1], hold=0.1e-9)
    with pytest.raises(stress.StressError, match="finite"):
        stress.sustained([0, 1e-9, 2e-9], [0, float("nan"), 0])
    with pytest.raises(stress.StressError, match="two or more"):
        stress.sustained([0, 1e-9], [0, 1, 2])


# worst of many

def records(first, second):
    time = np.linspace(0, 10e-9, 1001)
    plateau = lambda level, begin: np.where((time >= begin) & (time < begin + 1e-9), level, 0.0)
    spike = np.where((time >= 7e-9) & (time < 7.03e-9), 3.0, 0.0)
    return time, {("one", "drain-source"): plateau(first, 2e-9) + spike,
                  ("two", "gate-source"): plateau(second, 5e-9)}


def test_worst_sustained_level_wins_in_both_orders():
    time, found = records(2.1, 1.9)
    level, key, start = stress.worst(time, found)[0]
    assert (key, round(level, 6), round(start * 1e9, 2)) == (("one", "drain-source"), 2.1, 2.0)
    time, found = records(1.9, 2.1)
    level, key, start = stress.worst(time, dict(reversed(list(found.items()))))[0]
    assert (key, round(level, 6), round(start * 1e9, 2)) == (("two", "gate-source"), 2.1, 5.0)


def test_a_short_spike_does_not_win():
    time, found = records(1.0, 1.5)
    ranked = stress.worst(time, found, count=2)
    assert [entry[1][0] for entry in ranked] == ["two", "one"]
    assert ranked[1][0] == pytest.approx(1.0)


def test_no_record_fails():
    with pytest.raises(stress.StressError):
        stress.worst(np.array([0, 1e-9]), {})


# terminal pairs and junctions

def test_pairs_and_forward_bias_take_the_right_sign():
    time = np.array([0.0, 1e-9])
    voltages = {"d": np.array([1.9, 1.9]), "g": np.array([0.0, 0.0]), "s": np.array([-0.4, -0.4]), "w": np.array([1.5, 1.5])}
    found = [stress.Device("nmos", "n", "d", "g", "s", "0"), stress.Device("pmos", "p", "d", "g", "s", "w")]
    across, forward = stress.stresses(time, voltages, found)
    values = {key: float(record()[0]) for key, record in across.items()}
    assert values[("nmos", "gate-drain")] == pytest.approx(1.9)
    assert values[("nmos", "gate-source")] == pytest.approx(0.4)
    assert values[("nmos", "drain-source")] == pytest.approx(2.3)
    bias = {key: float(record()[0]) for key, record in forward.items()}
    assert bias[("nmos", "source-body")] == pytest.approx(0.4)
    assert bias[("nmos", "drain-body")] == pytest.approx(-1.9)
    assert bias[("pmos", "drain-body")] == pytest.approx(0.4)
    assert bias[("pmos", "source-body")] == pytest.approx(-1.9)
    assert stress.worst(time, forward)[0][1] in (("nmos", "source-body"), ("pmos", "drain-body"))


# stimulus

def test_ideal_sar_follows_the_sign_and_ends_within_the_last_step():
    assert stress.decisions(0.5)[:3] == [1, 0, 1]
    assert stress.decisions(-0.5)[:3] == [0, 1, 0]
    assert stress.decisions(-2.0) == [0] * 11
    for differential in (0.3, -0.77, 0.0012):
        chosen = stress.decisions(differential)
        residue = stress.NOMINAL_GAIN * differential - sum(step if one else -step for one, step in zip(chosen, stress.NOMINAL_STEP))
        assert abs(residue) <= stress.NOMINAL_STEP[-1]


class FakeRun:
    fclk = 16e6
    vdd = 1.8
    vcm = 0.9


def test_frame_moves_the_nodes_after_the_sampling_instant():
    lines, inputs, spans, stop = stress.frames(FakeRun(), [("plus", "high", "low")])
    period = 1 / 16e6
    start = stress.FIRST_FRAME
    assert spans[1] == ("plus", start, start + 16 * period)
    sample = lines.events["sample"]
    assert sample[-1] == pytest.approx((start + 4 * period, 0))
    chosen = stress.decisions(1.08)
    for node in (1, 2, 11):
        moved = stimulus.pattern(node, chosen[node - 1])
        for line, level in moved.items():
            assert lines.events[line][-1] == pytest.approx((start + (4 + node) * period, level))
    clock = lines.events["cmp_clk"]
    assert len(clock) == 1 + 2 * 12 and clock[1][0] == pytest.approx(start + 4.5 * period)
    assert inputs["p"] == [(start + 2e-9, "{vcm+0.54}")] and inputs["n"] == [(start + 2e-9, "{vcm-0.54}")]
    assert stress.phase(start + 5 * period, spans) == "plus" and stress.phase(10e-9, spans) == "power_up"


def test_lines_ramp_with_the_supply():
    lines = stimulus.Lines({"sample": 0, "ladder_rst": 1})
    lines.set(300e-9, {"sample": 1})
    cards = lines.sources(ramp=200e-9)
    assert cards[2].startswith("vladder_rst ladder_rst_source 0 pwl(0 0 2e-07 {vdd*1})")
    lines.set(100e-9, {"ladder_rst": 0})
    with pytest.raises(ValueError, match="within the supply ramp"):
        lines.sources(ramp=200e-9)
