"""The driver's layout as a small PNG, from the GDS that layout/driver.tcl writes.

Called by layout/driver.tcl when DRIVER_PNG names the picture; runs in KLayout's Python module
($PYTHON_EXE).
"""
import sys

import klayout.db as db
import klayout.lay as lay


def main(gds: str, png: str) -> None:
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, 0)
    view.max_hier()
    view.zoom_fit()
    # the whole block, 300 um by 22 um, at about 4 pixels a micron
    view.save_image(png, 1300, 120)
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    print(f"driver_png = {png} ({box.width():.1f} x {box.height():.1f} um)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot.py DRIVER.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
