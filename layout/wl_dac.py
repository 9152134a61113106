import argparse
import pathlib

import klayout.db as db

from layout.wl_dac_devices import DBU, draw_driver, draw_reset_pair
from layout import wl_dac_devices as devices

UNIT = 8500
GAP = 2000
PITCH = UNIT + GAP
BLOCKS = range(2, 12)

# one node block, three columns by five rows, top row first: N and P are the ladders' bridge
# units, p and n their shunt units (a above b), and S is left free for the p node's join.
# The seven P units and the seven N units of a node share a centroid, column 1 and row 2.
TEMPLATE = ["NNN",
            "PPP",
            "PSP",
            "Npn",
            "Npn"]

ROWS = 7
COLUMNS = 34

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

# the gap after the ring's first column and after each node block's last column is 4 um wider,
# so that the n node's riser keeps clear of the p ladder
LANE = 4000
WIDE = [0] + list(range(1, 32, 3))
# extra gap under the rows of a block, which cuts the coupling of the n rows to the p rows: 1.5 um
# under rows 0, 2 and 3 but none between the two p bridge rows, the only spacing that keeps the
# two ladders' centroids together both in the node blocks and in the single columns at the ends;
# and 6 um under the last row of shunts, which carries the n node's second join
EXTRA_BELOW = {1: 1500, 3: 1500, 4: 1500, 5: 4000}
# and 1 um more between the columns of a block, which keeps the shunt lines clear of the other
# ladder's plates
INNER = 1000
TRIM = 4000
PLATE = 140        # met3 past capm
PATCH = 500        # met4 patch inset from capm
TAB = 600          # met3 tab into a gap; 1.34 um must stay to the next capm
STRIP3 = 3000      # met3 join between units of one bottom net
STRIP4 = 1500      # met4 join between top plates
EXIT = 400
RISER = 300


class Array:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell("wl_dac")
        self.units = {}
        self.unit_cell = self._unit_cell()

    # drawing primitives, nm
    def box(self, layer, x1, y1, x2, y2):
        index = self.layout.layer(*LAYER[layer])
        self.top.shapes(index).insert(db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side // 2, y - side // 2, x + side - side // 2, y + side - side // 2)

    def label(self, metal, name, x, y, side=400):
        self.square(f"{metal}_pin", x, y, side)
        index = self.layout.layer(*LAYER[f"{metal}_label"])
        self.top.shapes(index).insert(db.Text(name, db.Trans(x, y)))

    def via2(self, x, y):
        self.square("via2", x, y, 200)
        self.box("met2", x - 150, y - 200, x + 150, y + 200)
        self.square("met3", x, y, 400)

    def via3(self, x, y):
        self.square("via3", x, y, 200)
        self.square("met3", x, y, 400)
        self.square("met4", x, y, 400)

    def via1(self, x, y):
        self.square("via", x, y, 150)
        self.square("met1", x, y, 350)
        self.square("met2", x, y, 350)

    # one unit: capm with its contact array, the met3 bottom plate and a met4 patch on top
    def _unit_cell(self):
        cell = self.layout.create_cell("wl_dac_unit")

        def put(layer, x1, y1, x2, y2):
            cell.shapes(self.layout.layer(*LAYER[layer])).insert(db.Box(x1, y1, x2, y2))

        put("capm", 0, 0, UNIT, UNIT)
        put("met3", -PLATE, -PLATE, UNIT + PLATE, UNIT + PLATE)
        put("met4", PATCH, PATCH, UNIT - PATCH, UNIT - PATCH)
        for i in range(6):
            for j in range(6):
                x = 2250 + 800 * i
                y = 2250 + 800 * j
                put("via3", x - 100, y - 100, x + 100, y + 100)
        return cell

    def column_x(self, column):
        inner = sum(1 for block in BLOCKS for edge in (self.base(block), self.base(block) + 1) if edge < column)
        return column * PITCH + LANE * sum(1 for edge in WIDE if edge < column) + INNER * inner

    def origin(self, column, row):
        extra = sum(gap for below, gap in EXTRA_BELOW.items() if below >= row)
        return self.column_x(column), (ROWS - 1 - row) * PITCH + self.y0 + extra

    def unit(self, column, row, role):
        x, y = self.origin(column, row)
        self.top.insert(db.CellInstArray(self.unit_cell.cell_index(), db.Trans(x, y)))
        self.units[column, row] = role

    def join3(self, a, b, width=STRIP3):
        self._join("met3", a, b, width)

    def join4(self, a, b, width=STRIP4):
        self._join("met4", a, b, width, inset=PATCH)

    def _join(self, layer, a, b, width, inset=0):
        (c1, r1), (c2, r2) = sorted([a, b])
        x1, y1 = self.origin(c1, r1)
        x2, y2 = self.origin(c2, r2)
        if r1 == r2:
            cy = y1 + UNIT // 2
            self.box(layer, x1 + UNIT - inset - 10, cy - width // 2, x2 + inset + 10, cy + width // 2)
        else:
            cx = x1 + UNIT // 2
            low, high = sorted([y1, y2])
            self.box(layer, cx - width // 2, low + UNIT - inset - 10, cx + width // 2, high + inset + 10)

    def tab(self, column, row, side, offset=0, width=700):
        """A met3 tab on a bottom plate; returns the centre of the via position in it."""
        x, y = self.origin(column, row)
        half = UNIT // 2
        if side in ("left", "right"):
            cy = y + half + offset
            if side == "right":
                self.box("met3", x + UNIT, cy - width // 2, x + UNIT + TAB, cy + width // 2)
                return x + UNIT + 350, cy
            self.box("met3", x - TAB, cy - width // 2, x, cy + width // 2)
            return x - 350, cy
        cx = x + half + offset
        if side == "top":
            self.box("met3", cx - width // 2, y + UNIT, cx + width // 2, y + UNIT + TAB)
            return cx, y + UNIT + 350
        self.box("met3", cx - width // 2, y - TAB, cx + width // 2, y)
        return cx, y - 350

    def wire(self, layer, points, width):
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError("wires run in x or y")
            self.box(layer, min(x1, x2) - width // 2, min(y1, y2) - width // 2,
                     max(x1, x2) + width // 2, max(y1, y2) + width // 2)


def nm(value):
    return int(round(value * 1000))


# channel below the array, nm: driver row, buses and the jogs of the driver lines
BUS_Y = {"vss": 7000, "vcm": 8500, "rst": 10000}
BUS_WIDTH = 800
JOG_Y = [14500, 13500, 12500, 11500]
ARRAY_Y = 17000


class Floorplan(Array):
    def __init__(self):
        self.y0 = ARRAY_Y
        super().__init__()
        self.driver = draw_driver(self.layout)
        self.reset = draw_reset_pair(self.layout)
        for cell in (self.driver, self.reset):
            for layer in ("met1_pin", "met1_label", "met2_pin", "met2_label"):
                cell.shapes(self.layout.layer(*devices.LAYERS[layer])).clear()
        self.drivers = 0

    def base(self, block):
        return 2 + 3 * (block - 2)

    def local(self, block, x, y):
        return self.base(block) + x, y + 1

    # every unit in its place, as (ladder, node, kind); a node's group is its shunt pair and the
    # bridge that feeds it, and node 11's has the termination too
    def place(self):
        dummy = (None, None, "dummy")
        for column in range(COLUMNS):
            for row in (0, ROWS - 1):
                self.unit(column, row, dummy)
        for row in range(1, ROWS - 1):
            self.unit(0, row, dummy)
            self.unit(COLUMNS - 1, row, dummy)
        for row, ladder in zip(range(1, 5), "nppn"):
            self.unit(1, row, (ladder, 1, "shunt"))
        self.unit(1, 5, dummy)
        for row, ladder in zip(range(1, 5), "nppn"):
            self.unit(COLUMNS - 2, row, (ladder, 11, "termination"))
        kinds = {"N": ("n", "bridge"), "P": ("p", "bridge"), "n": ("n", "shunt"), "p": ("p", "shunt")}
        for block in BLOCKS:
            for y, line in enumerate(TEMPLATE):
                for x, letter in enumerate(line):
                    if letter != "S":
                        ladder, kind = kinds[letter]
                        self.unit(*self.local(block, x, y), (ladder, block, kind))

    # dummies: both plates on vss, joined round the ring
    def ring(self):
        path = [(column, 0) for column in range(COLUMNS)]
        path += [(COLUMNS - 1, row) for row in range(1, ROWS)]
        path += [(column, ROWS - 1) for column in range(COLUMNS - 2, -1, -1)]
        path += [(0, row) for row in range(ROWS - 2, 0, -1)]
        path.append((0, 0))
        for a, b in zip(path, path[1:]):
            self.short(a, b)
        self.short((1, 5), (1, 6))
        for row in range(1, 5):
            self.join3((COLUMNS - 2, row), (COLUMNS - 1, row))

        # ring to the vss bus at the right end
        x, y = self.origin(COLUMNS - 1, ROWS - 1)
        self.box("met3", x + 2000, BUS_Y["vss"] - BUS_WIDTH // 2, x + 5000, y)

    def short(self, a, b):
        self.join3(a, b)
        self.join4(a, b)
        (c1, r1), (c2, r2) = sorted([a, b])
        x, y = self.origin(c1, r1)
        if r1 == r2:
            self.square("via3", x + UNIT + GAP // 2, y + UNIT // 2, 200)
        else:
            self.square("via3", x + UNIT // 2, y - GAP // 2, 200)

    def lane_x(self, column):
        """Centre of the gap right of a column."""
        return (self.column_x(column) + UNIT + self.column_x(column + 1)) // 2

    def row_y(self, row):
        return self.origin(0, row)[1] + UNIT // 2

    # one node's block
    def node(self, block):
        unit = lambda x, y: self.local(block, x, y)
        nxt = lambda x, y: self.local(block + 1, x, y) if block < 11 else (COLUMNS - 2, y + 1)

        # bottom plates
        self.join3(unit(0, 0), unit(1, 0))
        self.join3(unit(1, 0), unit(2, 0))
        self.join3(unit(0, 3), unit(0, 4))
        self.join3(unit(0, 1), unit(1, 1))
        self.join3(unit(1, 1), unit(2, 1))
        self.join3(unit(0, 1), unit(0, 2))
        self.join3(unit(2, 1), unit(2, 2))

        # top plates
        self.join4(unit(0, 0), unit(1, 0))
        self.join4(unit(1, 0), unit(2, 0))
        self.join4(unit(0, 3), unit(0, 4))
        self.join4(unit(0, 1), unit(1, 1))
        self.join4(unit(1, 1), unit(2, 1))
        self.join4(unit(0, 1), unit(0, 2))
        self.join4(unit(2, 1), unit(2, 2))
        self.join4(unit(1, 3), unit(1, 4))
        self.join4(unit(2, 3), unit(2, 4))

        # p node: bridge plates to the shunt tops through the free slot
        sx, sy = self.origin(*unit(1, 2))
        self.box("met3", sx + 500, sy + 6000, sx + 4500, self.origin(*unit(1, 1))[1])
        self.via3(sx + 2500, sy + 6500)
        shunt_top = self.origin(*unit(1, 3))[1] + UNIT - PATCH
        self.wire("met4", [(sx + 2500, sy + 6500), (sx + 2500, shunt_top - 200)], 1000)

        # p node on to the next block's bridge tops
        vx, vy = self.tab(*unit(2, 1), "right")
        self.via3(vx, vy)
        self.box("met4", vx - 200, vy - EXIT // 2, self.origin(*nxt(0, 1))[0] + PATCH + 10, vy + EXIT // 2)

        # n node on to the next block's bridge tops, in row 0 and row 3
        vx, vy = self.tab(*unit(2, 0), "right")
        self.via3(vx, vy)
        self.box("met4", vx - 200, vy - STRIP4 // 2, self.origin(*nxt(0, 0))[0] + PATCH + 10, vy + STRIP4 // 2)
        self.join4(unit(2, 3), nxt(0, 3))
        self.n_riser(unit(2, 0)[0])

        # n node: the bridge plates of column 0 to the shunt tops, under row 4
        bx, by = self.tab(*unit(0, 4), "bottom")
        nx, ny = self.origin(*unit(2, 4))
        tongue = nx + UNIT // 2
        middle = ny - (GAP + EXTRA_BELOW[5]) // 2
        self.wire("met3", [(bx, by), (bx, middle), (tongue, middle)], RISER)
        self.box("met4", tongue - 400, middle - 300, tongue + 400, ny + PATCH + 100)
        self.via3(tongue, middle)

        self.reset_switches(block)
        self.shunt_lines(block)

        self.label("met4", f"p{block}", *self.patch_center(*unit(1, 3)))
        self.label("met4", f"n{block}", *self.patch_center(*unit(2, 3)))

    def patch_center(self, column, row):
        x, y = self.origin(column, row)
        return x + UNIT // 2, y + UNIT // 2

    def n_riser(self, column):
        """Joins row 0 and row 3 of the n node down the middle of the wide gap right of a column."""
        x = self.lane_x(column)
        top = self.row_y(1)
        bottom = self.row_y(4)
        self.via3(x, top)
        self.via3(x, bottom)
        self.wire("met3", [(x, top), (x, bottom)], RISER)

    def reset_switches(self, block):
        """The node's two reset switches in the wide gap after the block, between its p and n plates."""
        column = self.local(block, 2, 2)[0]
        lane = self.lane_x(column)
        edge = self.origin(column, 3)[0] + UNIT
        top = self.origin(column, 3)[1] - 1500
        x0 = lane - nm(devices.RESET_NODE_N_XY[0])
        y0 = top - nm(devices.RESET_HEIGHT)
        self.top.insert(db.CellInstArray(self.reset.cell_index(), db.Trans(x0, y0)))

        # node_n under the riser, node_p to a tab on the block's last p bridge unit
        self.via2(lane, y0 + nm(devices.RESET_NODE_N_XY[1]))
        px, py = x0 + nm(devices.RESET_NODE_P_XY[0]), y0 + nm(devices.RESET_NODE_P_XY[1])
        tx, ty = self.tab(column, 3, "right", offset=-3000)
        self.via2(tx, ty)
        self.wire("met2", [(px, py), (px, ty), (tx, ty)], 300)

        # rst, vcm and vss straight down to their buses
        for name in ("rst", "vcm", "vss"):
            x = x0 + nm(getattr(devices, f"RESET_{name.upper()}_X"))
            self.wire("met2", [(x, y0 + 150), (x, BUS_Y[name])], 300)
            self.via2(x, BUS_Y[name])

    def shunt_lines(self, block):
        """The four bottom plates of a block down to their drivers."""
        unit = lambda x, y: self.local(block, x, y)
        p_left = self.origin(*unit(1, 3))[0]
        n_left = self.origin(*unit(2, 3))[0]
        lines = []
        for (x, y), line_x in (((1, 3), p_left - 1000), ((1, 4), p_left - 350),
                               ((2, 3), n_left - 1000), ((2, 4), n_left - 350)):
            tx, ty = self.tab(*unit(x, y), "left", offset=-2500)
            self.via2(tx, ty)
            self.wire("met2", [(tx, ty), (line_x, ty)], 300)
            lines.append((line_x, ty))
        self.drive(self.origin(*unit(0, 0))[0], lines)

    def drive(self, x0, lines):
        for k, (line_x, line_y) in enumerate(lines):
            dx = x0 + k * nm(devices.DRIVER_PITCH)
            self.top.insert(db.CellInstArray(self.driver.cell_index(), db.Trans(dx, 0)))
            out_x = dx + nm(devices.DRIVER_OUT_X)
            jog = JOG_Y[k]
            self.wire("met2", [(line_x, line_y), (line_x, jog)], 300)
            self.via2(line_x, jog)
            self.wire("met3", [(line_x, jog), (out_x, jog)], 400)
            self.via2(out_x, jog)
            self.wire("met2", [(out_x, jog), (out_x, nm(devices.DRIVER_OUT_Y[1]) - 150)], 300)
            self.drivers += 1

    # node 1, the top plates
    def top_plates(self):
        self.join4((1, 2), (1, 3))
        self.join4((1, 2), (2, 2))
        self.join4((1, 1), (2, 1))
        self.join4((1, 4), (2, 4))
        self.n_riser(1)

        # the same run on topp, in the gap by the ring, so that both top plates see the same wiring
        x = self.origin(0, 1)[0] + UNIT + 1600
        self.box("met4", x - 300, self.row_y(2) - STRIP4 // 2, self.origin(1, 2)[0] + PATCH + 10,
                 self.row_y(2) + STRIP4 // 2)
        self.via3(x, self.row_y(2))
        self.wire("met3", [(x, self.row_y(1)), (x, self.row_y(4))], RISER)
        self.label("met4", "topp", *self.patch_center(1, 2))
        self.label("met4", "topn", *self.patch_center(1, 1))

        lines = []
        left = self.origin(1, 1)[0]
        for row, offset in ((1, 1700), (2, 1250), (3, 800), (4, 350)):
            line_x = left - offset
            tx, ty = self.tab(1, row, "left")
            self.via2(tx, ty)
            self.wire("met2", [(tx, ty), (line_x, ty)], 300)
            lines.append((line_x, ty))
        self.drive(0, lines)

    def termination(self):
        column = COLUMNS - 2
        self.join4((column, 2), (column, 3))

        # the 4 um trims side by side under the last n unit, bottom plates on the ring
        x, y = self.origin(column, 5)
        y += UNIT - TRIM
        n_trim, p_trim = x, x + UNIT + 400 - TRIM
        for left in (n_trim, p_trim):
            self.box("capm", left, y, left + TRIM, y + TRIM)
            self.box("met4", left + PATCH, y + PATCH, left + TRIM - PATCH, y + TRIM - PATCH)
            for i in range(3):
                for j in range(3):
                    self.square("via3", left + 1200 + 800 * i, y + 1200 + 800 * j, 200)
        ring_top = self.origin(column, ROWS - 1)[1] + UNIT
        self.box("met3", n_trim - PLATE, y - PLATE, p_trim + TRIM + PLATE, y + TRIM + PLATE)
        self.box("met3", x + 2000, ring_top, x + 5000, y)

        # n trim straight up to the last n unit; p trim round it, in the gap by the ring
        top = self.origin(column, 4)[1]
        self.box("met4", n_trim + 1250, y + TRIM - PATCH - 10, n_trim + TRIM - 1250, top + PATCH + 10)
        lane = self.lane_x(column)
        middle = self.row_y(3)
        self.wire("met4", [(p_trim + TRIM // 2, y + TRIM - PATCH), (p_trim + TRIM // 2, y + TRIM + 500),
                           (lane, y + TRIM + 500), (lane, middle), (x + UNIT - PATCH, middle)], 600)

    def rails(self):
        width = self.column_x(COLUMNS)
        for name, span in (("vss", devices.DRIVER_VSS_Y), ("vrefn", devices.DRIVER_VREFN_Y),
                           ("vrefp", devices.DRIVER_VREFP_Y)):
            self.box("met1", 0, nm(span[0]), width, nm(span[1]))
            self.label("met1", name, width - 1000, (nm(span[0]) + nm(span[1])) // 2, side=300)
        # rst and vcm stop short of the ring's tap to the vss bus
        for name, y in BUS_Y.items():
            end = width if name == "vss" else self.column_x(COLUMNS - 2)
            self.box("met3", 0, y - BUS_WIDTH // 2, end, y + BUS_WIDTH // 2)
            if name != "vss":
                self.label("met3", name, end - 1000, y)

        # vss bus down to the vss rail
        x = width - 3000
        self.via2(x, BUS_Y["vss"])
        self.wire("met2", [(x, BUS_Y["vss"]), (x, nm(devices.DRIVER_VSS_Y[1]) - 240)], 400)
        self.via1(x, nm(devices.DRIVER_VSS_Y[1]) - 240)

    def draw(self):
        self.place()
        self.ring()
        self.top_plates()
        for block in BLOCKS:
            self.node(block)
        self.termination()
        self.rails()
        self.label_inputs()
        return self.top

    def label_inputs(self):
        names = []
        for block in [1] + list(BLOCKS):
            if block == 1:
                names += ["nb1", "pa1", "pb1", "na1"]
            else:
                names += [f"pa{block}", f"pb{block}", f"na{block}", f"nb{block}"]
        drivers = sorted((inst.trans.disp.x for inst in self.top.each_inst()
                          if inst.cell_index == self.driver.cell_index()))
        if len(drivers) != len(names):
            raise RuntimeError(f"{len(drivers)} drivers for {len(names)} inputs")
        for name, dx in zip(names, drivers):
            self.label("met2", name, dx + nm(devices.DRIVER_IN_X), 300, side=300)


def main():
    parser = argparse.ArgumentParser(description="Draws the DAC array, wl_dac, as GDS.")
    parser.add_argument("gds", type=pathlib.Path)
    args = parser.parse_args()

    plan = Floorplan()
    plan.draw()
    args.gds.parent.mkdir(parents=True, exist_ok=True)
    plan.layout.write(str(args.gds))
    kinds = [kind for _, _, kind in plan.units.values()]
    print(f"wl_dac: {len(kinds)} units, {kinds.count('dummy')} of them dummies, two 4 um trims, {plan.drivers} drivers")


if __name__ == "__main__":
    main()
