"""Plot the integrator1 layout to a PNG."""

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/integrator1.gds")
    parser.add_argument("png", nargs="?", default="doc/integrator1_layout.png")
    parser.add_argument("--size", type=int, default=1400, help="longer side in pixels")
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"), help="area in um")
    args = parser.parse_args()

    print(f"reading {args.gds}")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(os.path.expandvars("$PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # Keep only the layers that carry the drawing.
    shown = {(64, 20), (65, 20), (65, 44), (66, 20), (67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (89, 44), (66, 13)}
    layer = view.begin_layers()
    while not layer.at_end():
        properties = layer.current()
        properties.visible = (properties.source_layer, properties.source_datatype) in shown
        view.set_layer_properties(layer, properties)
        layer.next()

    layout = view.active_cellview().layout()
    box = db.DBox(*args.window) if args.window else layout.top_cell().dbbox().enlarged(2, 2)
    scale = args.size / max(box.width(), box.height())
    width, height = max(1, round(box.width() * scale)), max(1, round(box.height() * scale))
    print(f"writing {args.png} ({width} x {height})")
    view.resize(width, height)
    view.zoom_box(box)
    view.save_image(args.png, width, height)


if __name__ == "__main__":
    main()
