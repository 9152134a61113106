import argparse
import pathlib

import klayout.db as db

from layout import wl_dac_devices as devices
from layout.wl_dac_devices import DBU, draw_driver, draw_reset

UNIT = 8500
GAP = 2000
PITCH = UNIT + GAP
BLOCKS = range(2, 12)
COLUMNS = 46
ROWS = 7

# Each node's block is four columns by two rows in each ladder's half. The n half is the mirror
# image of the p half about the centre row of dummies, so both ladders see the same wiring.
# Outer row (next to the drivers): the two bridge units that reach the node's shunts, then the
# shunt's a and b units. Inner row: the other three bridge units, and a dummy.
OUTER = ["bridge", "bridge", "a", "b"]
INNER = ["bridge", "bridge", "bridge", "dummy"]

LAYER = {
    "met2": (69, 20), "met2_label": (69, 5), "met2_pin": (69, 16),
    "via2": (69, 44),
    "met3": (70, 20), "met3_label": (70, 5), "met3_pin": (70, 16),
    "via3": (70, 44),
    "met4": (71, 20), "met4_label": (71, 5), "met4_pin": (71, 16),
    "capm": (89, 44),
    "met1": (68, 20), "met1_label": (68, 5), "met1_pin": (68, 16),
    "via": (68, 44),
}

TRIM = 4000
VIAS = {UNIT: 6, TRIM: 3}    # via3 array a side, 0.8 um pitch
PLATE = 140        # met3 past capm
PATCH = 500        # met4 patch inset from capm
TAB = 600          # met3 tab into a gap; 1.34 um must stay to the next capm
STRIP3 = 3000      # met3 join between dummies
STRIP4 = 1500      # met4 join between top plates
LINK = 600         # met4 from a via3 to a patch
LINE = 300         # met2 line to a driver or a reset switch
# Node 1's a and b drivers have a pull-up of four fingers (4 um). A pin stepping up in track drags
# the top plate and with it the a plate above vrefp through 155 fF, and the 1 um pull-up let its
# drain junction forward-bias by 0.43 V at fast_hot.
TOP_PULL_UP_FINGERS = 4

# distances from the centre line, nm: inner capm edge of each row of a half, then the channel
ROW_INNER = {"bridge": 6250, "shunt": 16750, "ring": 27250}
CENTRE_ROW = 3
RESET_INNER = 36750
BUS_S = {"vss": 40750, "vcm": 42000, "rst": 43250}
BUS_WIDTH = 800
DRIVER_INNER = 44500
# the two halves' rst, vcm, vrefp and vrefn meet in met4 straps left of the ring
STRAP_X = {"rst": 2000, "vcm": 3500, "vrefp": 5000, "vrefn": 6500}
STRAP_WIDTH = 800
VSS_DROP_X = 8000
X0 = 10000


def nm(value):
    return int(round(value * 1000))


def mim(put, side):
    """A square MIM of side nm at the origin: capm with its via3 array, the met3 plate and a met4 patch."""
    put("capm", 0, 0, side, side)
    put("met3", -PLATE, -PLATE, side + PLATE, side + PLATE)
    put("met4", PATCH, PATCH, side - PATCH, side - PATCH)
    vias = VIAS[side]
    start = (side - (vias - 1) * 800) // 2
    for i in range(vias):
        for j in range(vias):
            x, y = start + 800 * i, start + 800 * j
            put("via3", x - 100, y - 100, x + 100, y + 100)


def cell_pen(layout, cell):
    def put(layer, x1, y1, x2, y2):
        cell.shapes(layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))

    return put


EDGE = DRIVER_INNER + nm(devices.DRIVER_HEIGHT)
CENTRE = EDGE


class Half:
    """One ladder's half of the array. s is the distance from the centre line, positive outward."""

    def __init__(self, ladder, sign, first_row):
        self.ladder = ladder
        self.sign = sign
        self.rows = {"ring": first_row, "shunt": first_row + sign, "bridge": first_row + 2 * sign}

    def y(self, s):
        return CENTRE + self.sign * s

    def top(self):
        return "topp" if self.ladder == "p" else "topn"


class Floorplan:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("wl_dac")
        self.unit_cell = self._unit_cell()
        self.driver = draw_driver(self.layout)
        self.top_driver = draw_driver(self.layout, "wl_dac_driver_top", TOP_PULL_UP_FINGERS)
        self.reset = draw_reset(self.layout)
        for cell in (self.driver, self.top_driver, self.reset):
            for layer in ("met1_pin", "met1_label", "met2_pin", "met2_label"):
                cell.shapes(self.layout.layer(*devices.LAYERS[layer])).clear()
        self.units = {}
        self.drivers = 0
        self.resets = 0
        self.trims = []
        self.halves = [Half("p", 1, 0), Half("n", -1, ROWS - 1)]
        self.right = self.column_x(COLUMNS - 1) + UNIT + 3000

    # drawing primitives, nm
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def hbox(self, half, layer, x1, s1, x2, s2):
        self.box(layer, x1, half.y(s1), x2, half.y(s2))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

    def label(self, metal, name, x, y, side=400):
        self.square(f"{metal}_pin", x, y, side)
        index = self.layout.layer(*LAYER[f"{metal}_label"])
        self.top.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def via1(self, x, y):
        self.square("via", x, y, 150)
        self.square("met1", x, y, 350)
        self.square("met2", x, y, 350)

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.box("met2", x - 150, y - 200, x + 150, y + 200)
        self.square("met3", x, y, 400)

    def via3(self, x, y):
        self.square("via3", x, y, 200)
        self.square("met3", x, y, 400)
        self.square("met4", x, y, 400)

    def _unit_cell(self):
        cell = self.layout.create_cell("wl_dac_unit")
        mim(cell_pen(self.layout, cell), UNIT)
        return cell

    # places
    def column_x(self, column):
        return X0 + column * PITCH

    def gap_x(self, column):
        """Centre of the gap right of a column."""
        return self.column_x(column) + UNIT + GAP // 2

    def row_s(self, row):
        """(inner, outer) capm edge of a row of a half, from the centre line."""
        return ROW_INNER[row], ROW_INNER[row] + UNIT

    def origin(self, column, row):
        if row == CENTRE_ROW:
            return self.column_x(column), CENTRE - UNIT // 2
        half = self.halves[0] if row < CENTRE_ROW else self.halves[1]
        name = next(name for name, index in half.rows.items() if index == row)
        inner, outer = self.row_s(name)
        return self.column_x(column), min(half.y(inner), half.y(outer))

    def unit(self, column, row, role):
        x, y = self.origin(column, row)
        self.top.insert(db.CellInstArray(self.unit_cell.cell_index(), db.Trans(x, y)))
        self.units[column, row] = role

    def base(self, block):
        return 3 + 4 * (block - 2)

    def join3(self, a, b, width=STRIP3):
        self._join("met3", a, b, width)

    def join4(self, a, b, width=STRIP4):
        self._join("met4", a, b, width, inset=PATCH)

    def _join(self, layer, a, b, width, inset=0):
        (x1, y1), (x2, y2) = sorted([self.origin(*a), self.origin(*b)])
        if y1 == y2:
            cy = y1 + UNIT // 2
            self.box(layer, x1 + UNIT - inset - 10, cy - width // 2, x2 + inset + 10, cy + width // 2)
        else:
            cx = x1 + UNIT // 2
            low, high = sorted([y1, y2])
            self.box(layer, cx - width // 2, low + UNIT - inset - 10, cx + width // 2, high + inset + 10)

    def short(self, a, b):
        """Joins two dummies, both plates."""
        self.join3(a, b)
        self.join4(a, b)
        (x1, y1), (x2, y2) = sorted([self.origin(*a), self.origin(*b)])
        if y1 == y2:
            self.square("via3", x1 + UNIT + GAP // 2, y1 + UNIT // 2, 200)
        else:
            low = min(y1, y2)
            self.square("via3", x1 + UNIT // 2, low + UNIT + GAP // 2, 200)

    # every unit in its place, as (ladder, node, kind)
    def place(self):
        dummy = (None, None, "dummy")
        for column in range(COLUMNS):
            for row in (0, CENTRE_ROW, ROWS - 1):
                self.unit(column, row, dummy)
        for half in self.halves:
            rows = half.rows
            for name in ("shunt", "bridge"):
                self.unit(0, rows[name], dummy)
                self.unit(COLUMNS - 1, rows[name], dummy)
            self.unit(1, rows["shunt"], (half.ladder, 1, "shunt"))
            self.unit(2, rows["shunt"], (half.ladder, 1, "shunt"))
            self.unit(1, rows["bridge"], dummy)
            self.unit(2, rows["bridge"], dummy)
            for block in BLOCKS:
                for offset, (outer, inner) in enumerate(zip(OUTER, INNER)):
                    column = self.base(block) + offset
                    kind = "shunt" if outer in "ab" else outer
                    self.unit(column, rows["shunt"], (half.ladder, block, kind))
                    self.unit(column, rows["bridge"], dummy if inner == "dummy" else (half.ladder, block, inner))
            self.unit(COLUMNS - 3, rows["shunt"], (half.ladder, 11, "termination"))
            self.unit(COLUMNS - 2, rows["shunt"], (half.ladder, 11, "termination"))
            self.unit(COLUMNS - 2, rows["bridge"], dummy)

    # dummies: both plates on vss, joined round the ring and along the centre row
    def ring(self):
        for row in (0, CENTRE_ROW, ROWS - 1):
            for column in range(COLUMNS - 1):
                self.short((column, row), (column + 1, row))
        for column in (0, COLUMNS - 1):
            for row in range(ROWS - 1):
                self.short((column, row), (column, row + 1))
        for half in self.halves:
            inner = half.rows["bridge"]
            for column in [1, 2, COLUMNS - 2] + [self.base(block) + 3 for block in BLOCKS]:
                self.short((column, inner), (column, CENTRE_ROW))

            # ring to the vss bus at both ends
            for column in (0, COLUMNS - 1):
                x = self.column_x(column) + UNIT // 2
                self.hbox(half, "met3", x - STRIP3 // 2, ROW_INNER["ring"] + UNIT, x + STRIP3 // 2, BUS_S["vss"])

    # one node's block in one half
    def node(self, half, block):
        rows = half.rows
        base = self.base(block)
        outer = lambda offset: (base + offset, rows["shunt"])
        inner = lambda offset: (base + offset, rows["bridge"])
        shunt_inner, shunt_outer = self.row_s("shunt")
        bridge_inner, bridge_outer = self.row_s("bridge")

        # the bridge's bottom plate, one met3 piece under its five units
        left = self.column_x(base) - PLATE
        self.hbox(half, "met3", left, bridge_inner - PLATE, self.column_x(base + 1) + UNIT + PLATE, shunt_outer + PLATE)
        self.hbox(half, "met3", left, bridge_inner - PLATE, self.column_x(base + 2) + UNIT + PLATE, bridge_outer + PLATE)

        # the bridge's top plates, and on from the previous node's last shunt unit
        self.join4(outer(0), outer(1))
        self.join4(outer(0), inner(0))
        self.join4(inner(0), inner(1))
        self.join4(inner(1), inner(2))
        self.join4((base - 1, rows["shunt"]), outer(0))

        # shunt tops, and the bottom plate up to them through the gap before them
        self.join4(outer(2), outer(3))
        middle = (shunt_inner + shunt_outer) // 2
        edge = self.column_x(base + 1) + UNIT
        self.hbox(half, "met3", edge, middle - 350, edge + TAB, middle + 350)
        self.via3(edge + 350, half.y(middle))
        self.hbox(half, "met4", edge + 150, middle - LINK // 2, self.column_x(base + 2) + PATCH + 10, middle + LINK // 2)

        self.reset_switch(half, base, "shunt")
        self.shunt_lines(half, block, base + 2)
        self.label("met4", f"{half.ladder}{block}", *self.patch_centre(*outer(2)))

    def patch_centre(self, column, row):
        x, y = self.origin(column, row)
        return x + UNIT // 2, y + UNIT // 2

    def reset_switch(self, half, column, row):
        """The node's reset switch in the channel, its drain down the gap right of a column to the
        bridge plate, which fills that gap in the row given. The via stands 1 um inside the row's
        outer edge, because every um of the line that runs on under the plate adds about 0.08 fF
        to the node."""
        x = self.gap_x(column)
        s_via = self.row_s(row)[1] - 1000
        self.via2(x, half.y(s_via))
        pad_x, pad_y = (nm(value) for value in devices.RESET_NODE_XY)
        x0 = x - pad_x
        outer = RESET_INNER + nm(devices.RESET_HEIGHT)
        self.place_cell(half, self.reset, x0, outer)
        self.hbox(half, "met2", x - LINE // 2, s_via, x + LINE // 2, outer - pad_y)
        self.resets += 1

        # rst, vcm and vss out to their buses
        for name in ("rst", "vcm", "vss"):
            stub = x0 + nm(getattr(devices, f"RESET_{name.upper()}_X"))
            self.hbox(half, "met2", stub - LINE // 2, outer - 150, stub + LINE // 2, BUS_S[name])
            self.via2(stub, half.y(BUS_S[name]))

    def place_cell(self, half, cell, x0, outer):
        """A device cell whose bottom edge lies at s = outer, standing inward."""
        if half.sign > 0:
            trans = db.Trans(db.Trans.M0, x0, half.y(outer))
        else:
            trans = db.Trans(x0, half.y(outer))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))

    def shunt_lines(self, half, block, first, driver=None):
        """The a and b units' bottom plates out to their drivers, each down the gap to its right."""
        _, shunt_outer = self.row_s("shunt")
        s_tab = shunt_outer - 1000
        for column, name in ((first, "a"), (first + 1, "b")):
            edge = self.column_x(column) + UNIT
            self.hbox(half, "met3", edge, s_tab - 350, edge + TAB, s_tab + 350)
            self.via2(edge + 350, half.y(s_tab))
            x = self.gap_x(column)
            self.hbox(half, "met2", edge + 200, s_tab - LINE // 2, x + LINE // 2, s_tab + LINE // 2)
            self.hbox(half, "met2", x - LINE // 2, s_tab, x + LINE // 2, DRIVER_INNER + 150)
            self.drive(half, x, f"{half.ladder}{name}{block}", driver or self.driver)

    def drive(self, half, x, name, driver):
        dx = x - nm(devices.DRIVER_OUT_X)
        self.place_cell(half, driver, dx, EDGE)
        self.label("met2", name, dx + nm(devices.DRIVER_IN_X), half.y(EDGE - 300), side=300)
        self.drivers += 1

    # node 1, the top plates
    def top_plates(self, half):
        rows = half.rows
        self.join4((1, rows["shunt"]), (2, rows["shunt"]))
        self.label("met4", half.top(), *self.patch_centre(1, rows["shunt"]))
        self.shunt_lines(half, 1, 1, self.top_driver)

    def termination(self, half):
        rows = half.rows
        first = COLUMNS - 3
        self.join4((first - 1, rows["shunt"]), (first, rows["shunt"]))
        self.join4((first, rows["shunt"]), (first + 1, rows["shunt"]))
        self.join3((first, rows["shunt"]), (first + 1, rows["shunt"]))
        self.join3((first + 1, rows["shunt"]), (first + 2, rows["shunt"]))

        # the trim in the slot under the first unit, its top up to that unit and its plate to the dummy beside
        _, bridge_outer = self.row_s("bridge")
        shunt_inner, _ = self.row_s("shunt")
        left = self.column_x(first) + (UNIT - TRIM) // 2
        bottom = bridge_outer - TRIM
        mim(lambda layer, x1, s1, x2, s2: self.hbox(half, layer, left + x1, bottom + s1, left + x2, bottom + s2), TRIM)
        middle = left + TRIM // 2
        self.hbox(half, "met4", middle - 500, bridge_outer - PATCH - 10, middle + 500, shunt_inner + PATCH + 10)
        centre = bridge_outer - TRIM // 2
        self.hbox(half, "met3", left + TRIM, centre - 1000, self.column_x(first + 1), centre + 1000)
        self.trims.append((left, half.y(bridge_outer - TRIM // 2)))

    # channels: buses, rails, and the straps that join the two halves
    def rails(self):
        left = 1000
        for half in self.halves:
            for name, span in (("vss", devices.DRIVER_VSS_Y), ("vrefn", devices.DRIVER_VREFN_Y),
                               ("vrefp", devices.DRIVER_VREFP_Y)):
                self.hbox(half, "met1", left, EDGE - nm(span[0]), self.right, EDGE - nm(span[1]))
            for name, s in BUS_S.items():
                self.hbox(half, "met3", left + 500, s - BUS_WIDTH // 2, self.right, s + BUS_WIDTH // 2)

            # vss rail up to the vss bus
            rail = EDGE - (nm(devices.DRIVER_VSS_Y[0]) + nm(devices.DRIVER_VSS_Y[1])) // 2
            self.via1(VSS_DROP_X, half.y(rail))
            self.hbox(half, "met2", VSS_DROP_X - 200, BUS_S["vss"], VSS_DROP_X + 200, rail)
            self.via2(VSS_DROP_X, half.y(BUS_S["vss"]))

        # straps between the halves, on met4 over everything
        for name, x in STRAP_X.items():
            if name in BUS_S:
                s = BUS_S[name]
                for half in self.halves:
                    self.via3(x, half.y(s))
            else:
                span = getattr(devices, f"DRIVER_{name.upper()}_Y")
                s = EDGE - (nm(span[0]) + nm(span[1])) // 2
                for half in self.halves:
                    y = half.y(s)
                    self.via1(x - 1000, y)
                    self.box("met2", x - 1150, y - 150, x - 350, y + 150)
                    self.via2(x - 500, y)
                    self.box("met3", x - 700, y - 200, x + 200, y + 200)
                    self.via3(x, y)
            self.box("met4", x - STRAP_WIDTH // 2, CENTRE - s - 200, x + STRAP_WIDTH // 2, CENTRE + s + 200)

        half = self.halves[0]
        for name, span in (("vss", devices.DRIVER_VSS_Y), ("vrefn", devices.DRIVER_VREFN_Y),
                           ("vrefp", devices.DRIVER_VREFP_Y)):
            self.label("met1", name, self.right - 1000, half.y(EDGE - (nm(span[0]) + nm(span[1])) // 2), side=300)
        for name in ("rst", "vcm"):
            self.label("met3", name, self.right - 1000, half.y(BUS_S[name]))

    def draw(self):
        self.place()
        self.ring()
        for half in self.halves:
            self.top_plates(half)
            for block in BLOCKS:
                self.node(half, block)
            self.termination(half)
        self.rails()
        return self.top


def main():
    parser = argparse.ArgumentParser(description="Draws the DAC array, wl_dac, as GDS.")
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()

    plan = Floorplan()
    plan.draw()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    plan.layout.write(str(args.gds))
    kinds = [kind for _, _, kind in plan.units.values()]
    box = plan.top.dbbox()
    print(f"wl_dac: {len(kinds)} units, {kinds.count('dummy')} of them dummies, {len(plan.trims)} 4 um trims, "
          f"{plan.drivers} drivers, {plan.resets} reset switches, {box.width():.1f} by {box.height():.1f} um")


if __name__ == "__main__":
    main()
