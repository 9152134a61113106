import re
from pathlib import Path

import pytest

from layout import wl_dac

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def plan():
    drawn = wl_dac.Floorplan()
    drawn.draw()
    return drawn


def centroid(plan, ladder, node):
    centres = [plan.origin(column, row) for (column, row), (side, number, _) in plan.units.items()
               if side == ladder and number == node]
    return (sum(x for x, _ in centres) / len(centres), sum(y for _, y in centres) / len(centres)), len(centres)


def test_each_node_shares_its_centroid_between_the_ladders(plan):
    for node in range(1, 12):
        (p_centre, p_count), (n_centre, n_count) = centroid(plan, "p", node), centroid(plan, "n", node)
        assert p_count == n_count
        assert p_centre == pytest.approx(n_centre, abs=0.5)


def test_unit_count(plan):
    kinds = [kind for _, _, kind in plan.units.values()]
    assert kinds.count("shunt") == 44
    assert kinds.count("bridge") == 100
    assert kinds.count("termination") == 4
    assert len(kinds) <= 256


def test_a_misplaced_unit_moves_a_centroid(plan):
    column, row = max(place for place, role in plan.units.items() if role == ("p", 5, "shunt"))
    moved = dict(plan.units)
    moved[column - 1, row], moved[column, row] = moved[column, row], moved[column - 1, row]
    plan.units, kept = moved, plan.units
    try:
        assert centroid(plan, "p", 5)[0] != pytest.approx(centroid(plan, "n", 5)[0], abs=0.5)
    finally:
        plan.units = kept


def test_every_port_is_labelled_on_metal(plan):
    text = (ROOT / "blocks/wl_dac.spice").read_text()
    header = re.search(r"^\.subckt wl_dac (.*?)^\*", text, re.M | re.S).group(1)
    ports = set(header.replace("+", " ").split())
    labels = set()
    for layer in ("met1_label", "met2_label", "met3_label", "met4_label"):
        index = plan.layout.layer(*wl_dac.LAYER[layer])
        labels |= {shape.text.string for shape in plan.top.shapes(index).each() if shape.is_text()}
    assert ports <= labels
    assert {f"{side}{node}" for side in "pn" for node in range(2, 12)} <= labels


def test_one_driver_per_bottom_plate(plan):
    assert plan.drivers == 44
