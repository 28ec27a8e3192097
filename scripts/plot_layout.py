"""Layout picture of a drawn leaf"""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to draw, such as build/layout/gm.gds")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1200, help="picture width in pixels")
    args = parser.parse_args()

    # Check the inputs before KLayout opens them
    if not os.path.isfile(args.gds):
        sys.exit(f"plot_layout: no layout at {args.gds}")
    layer_file = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if not os.path.isfile(layer_file):
        sys.exit(f"plot_layout: no layer colours at {layer_file}")

    # Load the layout with the kit's layer colours
    print(f"plot_layout: reading {args.gds}")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(args.gds, True)
    view.load_layer_props(layer_file)
    view.max_hier()
    top = view.cellview(index).layout().top_cell()
    if top is None:
        sys.exit(f"plot_layout: {args.gds} has no top cell")

    # Fit the cell and keep its aspect ratio
    box = top.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.zoom_box(box.enlarged(db.DVector(1.0, 1.0)))
    view.save_image(args.png, args.width, height)
    print(f"plot_layout: wrote {args.png}, cell {top.name} of "
          f"{box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
