import re
from pathlib import Path

import klayout.db as db
import pytest

from layout import wl_dac

ROOT = Path(__file__).resolve().parents[1]


@pytest.fixture(scope="module")
def plan():
    drawn = wl_dac.Floorplan()
    drawn.draw()
    return drawn


def places(plan, ladder, node):
    return sorted(place for place, (side, number, _) in plan.units.items() if side == ladder and number == node)


def centroid_x(plan, ladder, node):
    xs = [plan.origin(*place)[0] for place in places(plan, ladder, node)]
    return sum(xs) / len(xs)


def test_the_n_ladder_mirrors_the_p_ladder(plan):
    for node in range(1, 12):
        p_places = places(plan, "p", node)
        n_places = places(plan, "n", node)
        assert len(p_places) == len(n_places) > 0
        assert sorted((column, wl_dac.ROWS - 1 - row) for column, row in p_places) == n_places
        assert centroid_x(plan, "p", node) == pytest.approx(centroid_x(plan, "n", node), abs=0.5)
        p_kinds = sorted(plan.units[place][2] for place in p_places)
        assert p_kinds == sorted(plan.units[place][2] for place in n_places)


def test_no_p_unit_touches_an_n_unit(plan):
    for (column, row), (side, _, _) in plan.units.items():
        if side != "p":
            continue
        for dc in (-1, 0, 1):
            for dr in (-1, 0, 1):
                neighbour = plan.units.get((column + dc, row + dr))
                assert neighbour is None or neighbour[0] != "n"


def test_every_slot_holds_a_unit_or_the_trim(plan):
    slots = {(column, row) for column in range(wl_dac.COLUMNS) for row in range(wl_dac.ROWS)}
    trims = {(wl_dac.COLUMNS - 3, 2), (wl_dac.COLUMNS - 3, wl_dac.ROWS - 3)}
    assert set(plan.units) == slots - trims
    assert len(plan.trims) == 2


def test_unit_count(plan):
    kinds = [kind for _, _, kind in plan.units.values()]
    assert kinds.count("shunt") == 44
    assert kinds.count("bridge") == 100
    assert kinds.count("termination") == 4
    assert kinds.count("dummy") == 172


def test_a_misplaced_unit_is_seen(plan):
    column, row = max(places(plan, "p", 5))
    moved = dict(plan.units)
    moved[column + 1, row], moved[column, row] = moved[column, row], moved[column + 1, row]
    plan.units, kept = moved, plan.units
    try:
        assert centroid_x(plan, "p", 5) != pytest.approx(centroid_x(plan, "n", 5), abs=0.5)
    finally:
        plan.units = kept


def test_every_port_is_labelled_on_metal(plan):
    text = (ROOT / "blocks/wl_dac.spice").read_text()
    header = re.search(r"^\.subckt wl_dac (.*?)^\*", text, re.M | re.S).group(1)
    ports = set(header.replace("+", " ").split())
    labels = []
    for layer in ("met1_label", "met2_label", "met3_label", "met4_label"):
        index = plan.layout.layer(*wl_dac.LAYER[layer])
        labels += [shape.text.string for shape in plan.top.shapes(index).each() if shape.is_text()]
    assert ports <= set(labels)
    assert {f"{side}{node}" for side in "pn" for node in range(2, 12)} <= set(labels)
    assert len(labels) == len(set(labels))


def test_one_driver_per_bottom_plate_and_one_reset_per_inner_node(plan):
    assert plan.drivers == 44
    assert plan.resets == 20


def driver_places(plan, name):
    cell = plan.layout.cell(name)
    return sorted((instance.trans.disp.x, instance.trans.disp.y)
                  for instance in plan.top.each_inst() if instance.cell_index == cell.cell_index())


def test_node_1_has_the_wide_drivers_in_both_halves(plan):
    wide = driver_places(plan, "wl_dac_driver_top")
    assert len(wide) == 4
    assert len(driver_places(plan, "wl_dac_driver")) == 40
    p_row = sorted(x for x, y in wide if y > wl_dac.CENTRE)
    n_row = sorted(x for x, y in wide if y < wl_dac.CENTRE)
    assert p_row == n_row == [plan.gap_x(column) - wl_dac.nm(wl_dac.devices.DRIVER_OUT_X) for column in (1, 2)]


def test_wide_driver_has_four_pull_up_fingers(plan):
    cell = plan.layout.cell("wl_dac_driver_top")
    poly = db.Region(cell.shapes(plan.layout.layer(66, 20)))
    diff = db.Region(cell.shapes(plan.layout.layer(65, 20)))
    gates = poly & diff
    widths = [round(gate.bbox().height() * wl_dac.devices.DBU, 3) for gate in gates.each()]
    assert sorted(widths) == [0.5] + [1.0] * 4
