import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

from layout import wl_dac

# p ladder warm, n ladder cool, dummies and trims grey; wiring drawn thin over the units
COLOURS = {"p": 0xe06040, "n": 0x4080e0, "dummy": 0x909090}
WIRING = {(70, 20): 0x303030, (71, 20): 0x60a060, (69, 20): 0xb040b0, (68, 20): 0x40a0a0}


def colour_units(plan, layout):
    """One layer a colour: the capm of each unit copied to a layer of its ladder."""
    target = {name: layout.layer(1000 + index, 0) for index, name in enumerate(COLOURS)}
    for (column, row), (ladder, _, kind) in plan.units.items():
        x, y = plan.origin(column, row)
        name = "dummy" if kind == "dummy" else ladder
        plan.top.shapes(target[name]).insert(db.Box(x, y, x + wl_dac.UNIT, y + wl_dac.UNIT))
    return {(1000 + index, 0): COLOURS[name] for index, name in enumerate(COLOURS)}


def main():
    parser = argparse.ArgumentParser(description="Draws wl_dac with its ladders coloured, as PNG.")
    parser.add_argument("png", type=pathlib.Path)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    plan = wl_dac.Floorplan()
    plan.draw()
    colours = colour_units(plan, plan.layout)
    colours.update(WIRING)
    gds = args.png.with_suffix(".gds")
    plan.layout.write(str(gds))

    view = lay.LayoutView()
    view.load_layout(str(gds))
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        layer = properties.current()
        key = (layer.source_layer, layer.source_datatype)
        layer.visible = key in colours
        if key in colours:
            layer.fill_color = layer.frame_color = colours[key]
            layer.dither_pattern = 0 if key[0] >= 1000 else 1
        view.set_layer_properties(properties, layer)
        properties.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = plan.top.dbbox()
    view.save_image(str(args.png), args.width, int(args.width * box.height() / box.width()) + 20)
    gds.unlink()


if __name__ == "__main__":
    main()
