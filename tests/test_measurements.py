import pytest

from wacon import dac_steps, join_charge, ngspice, stimulus
from wacon.bench import Run


def reads():
    return [(node, decision, 0, 0) for node in range(1, 12) for decision in (1, 0)]


def values(step=lambda node: 0.5 / 1.87 ** (node - 1), common=0.0, skew=0.0):
    found = {}
    for node, decision, _, _ in reads():
        move = step(node) / 2 * (1 + skew * decision)
        sign = -1 if decision else 1
        found |= {f"pb{node}_{decision}": 0.9, f"nb{node}_{decision}": 0.9,
                  f"pa{node}_{decision}": 0.9 + sign * move + common, f"na{node}_{decision}": 0.9 - sign * move + common}
    return found


def test_steps_are_positive_both_ways():
    one, zero, common = dac_steps.steps(values(), reads(), "here")
    assert one[0] == pytest.approx(0.5) and zero[0] == pytest.approx(0.5)
    assert one[10] == pytest.approx(0.5 / 1.87 ** 10)
    assert common == pytest.approx(0, abs=1e-12)


def test_common_mode_and_mismatch_are_seen():
    one, zero, common = dac_steps.steps(values(common=0.002, skew=0.02), reads(), "here")
    figures = dac_steps.figures(one, zero, common)
    assert figures["dac_common_mode_mv"] == pytest.approx(2.0)
    assert figures["dac_step_match_pct"] == pytest.approx(2 / 1.01, rel=1e-3)
    assert figures["dac_radix_min"] == pytest.approx(1.87) and figures["dac_radix_max"] == pytest.approx(1.87)


def test_radix_extremes_in_both_orders():
    for bend in (3, 8):
        one, zero, common = dac_steps.steps(values(step=lambda node: 0.5 / 1.87 ** (node - 1) * (1.03 if node == bend else 1)),
                                            reads(), "here")
        figures = dac_steps.figures(one, zero, common)
        assert figures["dac_radix_max"] == pytest.approx(1.87 * 1.03)
        assert figures["dac_radix_min"] == pytest.approx(1.87 / 1.03)


def test_a_swapped_line_is_a_wrong_sign():
    one, zero, common = dac_steps.steps(values(step=lambda node: -0.01 if node == 4 else 0.5 / 1.87 ** (node - 1)), reads(), "here")
    assert dac_steps.figures(one, zero, common) == {"dac_wrong_sign": 2}


def test_missing_read_fails():
    found = values()
    del found["na7_0"]
    with pytest.raises(ngspice.SimulationError, match="na7_0"):
        dac_steps.steps(found, reads(), "here")


def test_straight_line_has_no_residue():
    inputs = [-0.5, -0.2, 0.1, 0.4, 0.6]
    assert join_charge.residue(inputs, [0.9 + 0.97 * x for x in inputs]) == pytest.approx(0, abs=1e-12)


def test_bow_is_measured():
    inputs = [x / 10 - 0.5 for x in range(11)]
    bowed = [0.9 + 0.97 * x + 0.01 * (x * x - 0.1) for x in inputs]
    assert 0.001 < join_charge.residue(inputs, bowed) < 0.002
    assert join_charge.residue(inputs, [0.9 + 0.97 * x + 0.02 * (x * x - 0.1) for x in inputs]) == pytest.approx(
        2 * join_charge.residue(inputs, bowed))


def test_fit_needs_points():
    with pytest.raises(ValueError):
        join_charge.residue([0.1, 0.2], [0.1, 0.2])
    with pytest.raises(ValueError):
        join_charge.residue([0.1] * 4, [0.1, 0.2, 0.3, 0.4])


LOG = """
Circuit: core steps
gain_high_p         =  1.143210e+00 at=  3.000000e-07
threshold = -1.250000e-03
trim_low = -1.26e-03
 meas tran bad find v(x) at=5 failed!
Error: measure  other  find(AT) : out of interval
"""


def test_log_values():
    found = ngspice.values("threshold = -1.25e-03\ntrim_low = 2\n")
    assert found == {"threshold": -1.25e-3, "trim_low": 2.0}
    assert "bad" not in ngspice.values(LOG) and "other" not in ngspice.values(LOG)
    assert ngspice.failed_measures(LOG) == ["bad", "other"]
    assert ngspice.errors(LOG) == []
    assert ngspice.errors("Error: unknown subckt: xq\n") == ["Error: unknown subckt: xq"]


def test_sequence_moves_each_line_once_each_way():
    lines = stimulus.core_lines()
    found, end = stimulus.step_sequence(lines, 1e-6, 40e-9)
    assert len(found) == 22 and end == pytest.approx(1e-6 + 22 * 80e-9)
    assert lines.events["pa1"] == [(0.0, 0), (1e-6, 1), (1.04e-6, 0)]
    assert lines.events["nb1"] == [(0.0, 1), (1e-6, 0), (1.04e-6, 1)]
    assert lines.events["pb1"] == [(0.0, 1), (1.08e-6, 0), (1.12e-6, 1)]
    with pytest.raises(ValueError):
        lines.set(0.5e-6, {"pa1": 1})


def charge_deck(folder, step_volts, farads=500e-15, read_end=55e-9):
    """A capacitor whose far plate steps by step_volts pushes farads * step_volts into the amplifier."""
    cards = ["charge amplifier", ".param vdd=1.8 vcm=0.9", "vcm vcm 0 {vcm}",
             "vreset reset 0 pwl(0 1.8 10n 1.8 10.1n 0)",
             f"vstep far 0 pwl(0 0 30n 0 31n {step_volts})",
             f"cpush far qp {farads:g}",
             *join_charge.charge_amplifier("p", "qp", "reset"), join_charge.RESET_MODEL,
             ".tran 0.1n 60n", *join_charge.charge_reads("pushed", "p", 20e-9, read_end), ".end", ""]
    path = folder / "charge.sp"
    path.write_text("\n".join(cards))
    return ngspice.values(ngspice.run(path))


@pytest.mark.parametrize("step_volts", [0.3, -0.12])
def test_charge_amplifier_reads_a_known_charge(tmp_path, step_volts):
    found = charge_deck(tmp_path, step_volts)
    assert found["pushed"] == pytest.approx(500e-15 * step_volts, rel=1e-3)


def test_charge_read_after_the_run_gives_no_charge(tmp_path):
    found = charge_deck(tmp_path, 0.3, read_end=80e-9)
    with pytest.raises(ngspice.SimulationError, match="pushed"):
        ngspice.need(found, ["pushed"], "here")


def test_join_deck_sets_tight_tolerances(tmp_path):
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("\n")
    environ = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
               "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_CORNER": "typical", "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "25",
               "SIGNOFF_VREFP": "1.5", "SIGNOFF_VREFN": "0.3", "SIGNOFF_VCM": "0.9", "SIGNOFF_FCLK": "16e6"}
    text = join_charge.deck(Run(environ))
    options = dict(word.split("=") for line in text.splitlines() if line.startswith(".options") for word in line.split()[1:])
    assert float(options["reltol"]) <= 1e-4 and float(options["chgtol"]) <= 1e-16
    assert text.index(".options") < text.index(".tran")
