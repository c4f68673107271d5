#!/usr/bin/env python3
"""Generate the picture of the core layout from its GDS with KLayout."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, datatype, colour, in drawing order
LAYERS = [
    ((64, 20), "#c8c8c8", "nwell"),
    ((65, 20), "#2e9c3c", "diff"),
    ((65, 44), "#8fd18f", "tap"),
    ((66, 20), "#d2373c", "poly"),
    ((67, 20), "#a050c8", "li"),
    ((68, 20), "#3c6ee6", "met1"),
    ((69, 20), "#e6a01e", "met2"),
    ((70, 20), "#30b0b0", "met3"),
    ((89, 44), "#e05090", "capm"),
    ((71, 20), "#7a5230", "met4"),
]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="layout to draw")
    parser.add_argument("-o", "--output", required=True, help="PNG file")
    parser.add_argument("--width", type=int, default=900, help="picture width in pixels")
    args = parser.parse_args(argv)
    if not os.path.isfile(args.gds):
        print(f"plot_layout: {args.gds}: no such file", file=sys.stderr)
        return 1

    # Load the layout and keep its top cell
    print(f"plot_layout: reading {args.gds}")
    layout = db.Layout()
    try:
        layout.read(args.gds)
    except RuntimeError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    tops = layout.top_cells()
    if len(tops) != 1:
        print(f"plot_layout: expected one top cell, found {len(tops)}", file=sys.stderr)
        return 1
    box = tops[0].dbbox()

    # Draw the chosen layers, every level of the hierarchy
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(args.gds, True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.name = name
        properties.fill_color = int(colour[1:], 16)
        properties.frame_color = int(colour[1:], 16)
        properties.dither_pattern = 5
        properties.transparent = False
        view.insert_layer(view.end_layers(), properties)
    view.zoom_box(box.enlarged(2.0, 2.0))

    # Save at the height that keeps the aspect ratio
    height = max(1, round(args.width * (box.height() + 4.0) / (box.width() + 4.0)))
    view.save_image(args.output, args.width, height)
    print(f"plot_layout: wrote {args.output}, {box.width():.0f} x {box.height():.0f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
