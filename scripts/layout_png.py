#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# layout_png.py   Writes a PNG view of a drawn cell
# ------------------------------------------------------------------------------

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour, stipple (0 solid, 1 hollow, others hatched), from the bottom up
LAYERS = [
    ((64, 18), 0xc8a000, 1),    # deep n-well
    ((64, 20), 0xe0c040, 1),    # n-well
    ((66, 20), 0xd03030, 5),    # poly
    ((86, 20), 0x8040c0, 1),    # poly resistor implant
    ((67, 20), 0x40a0a0, 9),    # li
    ((68, 20), 0x3050d0, 9),    # met1
    ((69, 20), 0xd070d0, 9),    # met2
    ((70, 20), 0x30a030, 9),    # met3
    ((71, 20), 0xe08020, 9),    # met4
    ((89, 44), 0x606060, 3),    # MIM
    ((72, 20), 0xb02020, 5),    # met5
]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write a PNG view of one cell of a GDS.")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    index = view.load_layout(args.gds, False)
    layout = view.cellview(index).layout()
    if not layout.has_cell(args.cell):
        print(f"layout_png.py: {args.gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.select_cell(layout.cell(args.cell).cell_index(), index)
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        node = lay.LayerPropertiesNode()
        node.source = f"{layer}/{datatype}@1"
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = stipple
        view.insert_layer(view.end_layers(), node)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(args.cell).dbbox()
    height = max(200, round(args.width * box.height() / box.width()))
    view.save_image(args.output, args.width, height)
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
