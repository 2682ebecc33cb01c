"""
# =============================================================================
# plot_layout.py  Picture of the drawn driver from its GDS
# =============================================================================

Run with a Python that holds KLayout's module and matplotlib:
    python3 scripts/plot_layout.py build/layout/driver.gds doc/driver_layout.png --run "..."
"""

import argparse
import os
import sys
import tempfile

import klayout.lay as lay
import matplotlib

matplotlib.use("Agg")
import matplotlib.image as mpimg  # noqa: E402
import matplotlib.pyplot as plt  # noqa: E402


def render(gds, png, width):
    """The layout as KLayout draws it with the kit's layer colours."""
    layer_file = os.path.join(os.environ.get("PDK_ROOT", ""), "sky130A", "libs.tech",
                              "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"plot_layout: no layer properties at {layer_file}")
    view = lay.LayoutView()
    view.load_layout(gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    if box.empty():
        sys.exit(f"plot_layout: {gds} is empty")
    # Zoom to the cell itself, since zoom_fit adds a margin that the axes would not show.
    view.zoom_box(box)
    view.save_image(png, width, round(width * box.height() / box.width()))
    return box


def main(argv=None):
    parser = argparse.ArgumentParser(description="picture of the drawn driver")
    parser.add_argument("gds", help="layout written by layout/driver.tcl")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--run", required=True, help="the run, named in the footer")
    parser.add_argument("--width", type=int, default=1800, help="rendered width in pixels")
    args = parser.parse_args(argv)

    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")
    with tempfile.TemporaryDirectory() as folder:
        raw = os.path.join(folder, "layout.png")
        box = render(args.gds, raw, args.width)
        image = mpimg.imread(raw)

    aspect = box.height() / box.width()
    figure = plt.figure(figsize=(14, 14 * aspect + 0.9))
    axes = figure.add_axes([0.01, 0.12, 0.98, 0.8])
    axes.imshow(image, extent=(box.left, box.right, box.bottom, box.top))
    axes.set_xlabel("x (um)", fontsize=8)
    axes.tick_params(labelsize=7)
    axes.set_yticks(range(0, int(box.top) + 1, 4))
    axes.set_title(f"driver, {box.width():.2f} x {box.height():.2f} um", fontsize=9)
    figure.text(0.99, 0.01, args.run, ha="right", va="bottom", fontsize=7, color="0.4")
    figure.savefig(args.png, dpi=100)
    print(f"plot_layout: {box.width():.1f} x {box.height():.1f} um, wrote {args.png}")


if __name__ == "__main__":
    main()
