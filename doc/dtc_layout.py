"""DTC layout picture"""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and fill of each drawn layer, bottom first
LAYERS = [
    ("nwell", 64, 20, 0x9999ff, 5),
    ("diff", 65, 20, 0x33aa33, 0),
    ("poly", 66, 20, 0xdd3333, 0),
    ("li1", 67, 20, 0xcc66cc, 9),
    ("met1", 68, 20, 0x3377ff, 9),
    ("met2", 69, 20, 0xff9900, 9),
    ("met3", 70, 20, 0x66cccc, 9),
    ("capm", 89, 44, 0x996633, 5),
    ("met4", 71, 20, 0x8844aa, 9),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS that Magic wrote from layout/dtc.mag")
    parser.add_argument("png", help="picture to write")
    parser.add_argument("--width", type=int, default=1100)
    args = parser.parse_args()

    # Load the layout with the layers in their own colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, False)
    view.clear_layers()
    for name, layer, datatype, colour, pattern in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = pattern
        view.insert_layer(view.end_layers(), node)
    view.max_hier()

    # Draw the whole cell with a small margin
    box = view.cellview(0).layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    print(f"{args.png} written, {args.width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
