import argparse
import pathlib

import klayout.db as db

from layout.wl_dac import LAYER, PLATE, TRIM, UNIT, cell_pen, mim
from layout.wl_dac_devices import DBU

# one cell a size, each the array's MIM drawn alone with its two plates labelled
CELLS = {"wl_dac_lone_unit": UNIT, "wl_dac_lone_trim": TRIM}


def draw(name, side):
    layout = db.Layout()
    layout.dbu = DBU
    cell = layout.create_cell(name)
    put = cell_pen(layout, cell)
    mim(put, side)
    for metal, text, x, y in (("met4", "top", side // 2, side // 2), ("met3", "bottom", -PLATE // 2, side // 2)):
        put(f"{metal}_pin", x - 50, y - 50, x + 50, y + 50)
        cell.shapes(layout.layer(*LAYER[f"{metal}_label"])).insert(db.Text(text, db.Trans(x, y)))
    return layout


def main():
    parser = argparse.ArgumentParser(description="Draws the array's unit and trim alone, one GDS each.")
    parser.add_argument("folder", type=pathlib.Path)
    args = parser.parse_args()
    args.folder.mkdir(parents=True, exist_ok=True)
    for name, side in CELLS.items():
        draw(name, side).write(str(args.folder / f"{name}.gds"))


if __name__ == "__main__":
    main()
