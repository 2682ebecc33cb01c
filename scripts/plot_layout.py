"""
# =============================================================================
# plot_layout.py  Picture of the drawn driver from its GDS
# =============================================================================

Run with the Python that holds KLayout's module ($PYTHON_EXE):
    $PYTHON_EXE scripts/plot_layout.py build/layout/driver.gds doc/driver_layout.png
"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.strip().splitlines()[-1])
    parser.add_argument("gds", help="layout written by layout/driver.tcl")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"plot_layout: no layer properties at {layer_file}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {args.gds} is empty")
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um, wrote {args.png}")


if __name__ == "__main__":
    main()
