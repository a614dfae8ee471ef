"""Picture of the drawn core: ota1, sre1 and cmfb1 side by side, from the GDS that make layout writes."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

CELLS = ("ota1", "sre1", "cmfb1")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc/plots/core.png")
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    args = parser.parse_args()

    # one layout with the three cells in a row, 10 um apart
    layout = db.Layout()
    top = layout.create_cell("core")
    x = 0.0
    for name in CELLS:
        part = db.Layout()
        part.read(os.path.join(args.gds, f"{name}.gds"))
        cell = layout.create_cell(name)
        cell.copy_tree(part.cell(name))
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + 10

    view = lay.LayoutView()
    view.show_layout(layout, False)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    extent = top.dbbox()
    height = round(args.width * extent.height() / extent.width()) + 20
    view.save_image(args.out, args.width, height)


if __name__ == "__main__":
    main()
