import argparse
import os
import sys

import klayout.lay as lay

# drawn layers shown in the plot, bottom to top
SHOWN = ["1/0", "5/0", "31/0", "6/0", "8/0", "19/0", "10/0", "29/0", "30/0", "50/0", "49/0"]


def main():
    parser = argparse.ArgumentParser(description="draw a GDS layout to a PNG")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1100)
    parser.add_argument("--cell", default=None)
    args = parser.parse_args()

    if not os.path.exists(args.gds):
        sys.exit(f"plot: no layout at {args.gds}")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds)
    properties = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view.load_layer_props(properties)
    if args.cell:
        view.select_cell(view.cellview(index).layout().cell(args.cell).cell_index(), index)
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        source = node.source.split("@")[0]
        node.visible = source in SHOWN
        view.set_layer_properties(layers, node)
        layers.next()

    box = view.cellview(index).cell.dbbox().enlarged(1.0, 1.0)
    height = int(args.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)


if __name__ == "__main__":
    main()
