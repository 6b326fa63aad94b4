# First resonator layout

import argparse
import os

import klayout.db as db

from layout import ota1, res1_caps, trimbank

CELLS = {"ota1": ota1, "res1_caps": res1_caps, "trimbank": trimbank}
PICTURE = {"ota1": (900, 900), "res1_caps": (900, 520), "trimbank": (700, 900)}


def build(name):
    """A layout holding one drawn cell, and that cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, CELLS[name].draw(layout)


def picture(layout, cell, path, size):
    """Write a small PNG of the cell with the kit's layer colours."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = cell
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(path, *size)


def main():
    parser = argparse.ArgumentParser(description="Draw the first resonator's OTA, capacitor array and trim bank")
    parser.add_argument("--out", default="build/gds", help="folder for the GDS files")
    parser.add_argument("--plots", help="folder for a PNG of each cell")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    arguments = parser.parse_args()

    # draw and write each cell
    os.makedirs(arguments.out, exist_ok=True)
    for name in arguments.cells:
        layout, cell = build(name)
        path = os.path.join(arguments.out, f"{name}.gds")
        layout.write(path)
        box = cell.dbbox()
        print(f"layout: {path}, {box.width():.1f} x {box.height():.1f} um")
        if arguments.plots:
            os.makedirs(arguments.plots, exist_ok=True)
            picture(layout, cell, os.path.join(arguments.plots, f"layout_{name}.png"), PICTURE[name])


if __name__ == "__main__":
    main()
