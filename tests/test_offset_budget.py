import math

import pytest

from wacon import offset_budget

CELLS = """* two blocks with the same instance name
.subckt first a b vss
xm1 a b vss vss sky130_fd_pr__nfet_01v8_lvt w=5.6 l=1 ad=1.624 as=1.624 pd=11.78 ps=11.78
xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=95
.ends first

.subckt second a b vss
xm1 b a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15
.ends
"""


def test_sigma_of_an_lvt_pair_device_is_by_area():
    line = offset_budget.instance_line(CELLS, "first", "xm1")
    assert offset_budget.sigma(line) == pytest.approx(5.456e-3 / math.sqrt(5.6), rel=1e-9)


def test_sigma_of_a_short_standard_nfet_is_scaled_up():
    # by hand: 1.41867 * 1.455 * 1.74567 = 3.6034 times the area's 12.254 mV
    line = offset_budget.instance_line(CELLS, "second", "xm1")
    assert offset_budget.sigma(line) == pytest.approx(44.157e-3, rel=1e-3)


def test_sigma_of_a_high_poly_resistor():
    line = offset_budget.instance_line(CELLS, "first", "xr1")
    assert offset_budget.sigma(line) == pytest.approx(2.06e-2 / math.sqrt(0.35 * 95.247), rel=1e-9)


@pytest.mark.parametrize("line", ["x1 a b c d nokit_fet w=1 l=1", "x1 a b c d sky130_fd_pr__nfet_01v8 w=1"])
def test_unknown_model_or_size_fails(line):
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.sigma(line)


def test_gate_shift_touches_one_block_only():
    text = offset_budget.shift(CELLS, "second", "xm1", 0.0123)
    assert "xm1 b a_shifted vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15\nvxm1_shift a_shifted a dc 0.0123" in text
    assert offset_budget.instance_line(text, "first", "xm1") == offset_budget.instance_line(CELLS, "first", "xm1")


def test_resistor_body_lengthened_by_the_fraction():
    text = offset_budget.shift(CELLS, "first", "xr1", 0.01)
    assert "xr1 a b vss sky130_fd_pr__res_high_po w=0.35 l=95.95247" in text


@pytest.mark.parametrize("block, instance", [("first", "xm9"), ("third", "xm1")])
def test_missing_instance_or_block_fails(block, instance):
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.shift(CELLS, block, instance, 0.01)


def test_renamed_copy_keeps_the_ports_and_body():
    text = offset_budget.rename(CELLS, "second", "second_shifted")
    line = offset_budget.instance_line(text, "second_shifted", "xm1")
    assert line == offset_budget.instance_line(CELLS, "second", "xm1")
    assert ".subckt second_shifted a b vss" in text


@pytest.mark.parametrize("plus, minus", [(1e-3, 5e-3), (5e-3, 1e-3), (-2e-3, 2e-3)])
def test_contribution_is_half_the_move_between_the_shifts(plus, minus):
    assert offset_budget.contribution(plus, minus, False) == pytest.approx(2e-3)
    assert offset_budget.contribution(plus, minus, True) == pytest.approx(2e-3 * math.sqrt(2))


def test_a_move_common_to_both_shifts_cancels():
    assert offset_budget.contribution(83e-6 + 1e-3, 83e-6 - 1e-3, False) == pytest.approx(1e-3)


@pytest.mark.parametrize("value", [None, float("nan")])
def test_missing_threshold_fails(value):
    with pytest.raises(offset_budget.BudgetError):
        offset_budget.contribution(1e-3, value, True)


def test_groups_add_in_quadrature_in_either_order():
    rows = [("pair", 3e-3), ("latch", 1e-3), ("pair", 4e-3), ("latch", 2e-3)]
    for order in (rows, rows[::-1]):
        figures = offset_budget.groups(order)
        assert figures["pair"] == pytest.approx(5e-3)
        assert figures["latch"] == pytest.approx(math.sqrt(5) * 1e-3)
        assert figures["total"] == pytest.approx(math.sqrt(30) * 1e-3)
