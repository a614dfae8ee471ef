"""Picture of both drawn integrators, a row each, from the GDS that make layout writes."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay

ROWS = (("sc1", "ota1", "sre1", "cmfb1"), ("sc2", "ota2", "cmfb2"))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--gds", default="build/gds", help="folder of CELL.gds")
    parser.add_argument("--out", default="doc/plots/integrators.png")
    parser.add_argument("--width", type=int, default=1400, help="pixels")
    args = parser.parse_args()

    # int1 above int2, the cells of each in a row 10 um apart
    layout = db.Layout()
    top = layout.create_cell("integrators")
    y = 0.0
    for row in ROWS:
        x, height = 0.0, 0.0
        for name in row:
            part = db.Layout()
            part.read(os.path.join(args.gds, f"{name}.gds"))
            cell = layout.create_cell(name)
            cell.copy_tree(part.cell(name))
            box = cell.dbbox()
            top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, y - box.top)))
            x += box.width() + 10
            height = max(height, box.height())
        y -= height + 20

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
