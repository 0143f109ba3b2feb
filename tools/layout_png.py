#!/usr/bin/env python3
"""Render an SG13G2 GDS to a small PNG with the kit's layer colours."""

import argparse
import os

import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

# Drawing layers worth seeing; markers, implants and pins only clutter
SHOWN = {
    (1, 0), (5, 0), (6, 0), (8, 0), (10, 0), (19, 0), (29, 0), (30, 0), (31, 0),
    (49, 0), (50, 0), (66, 0), (67, 0), (36, 0), (125, 0), (126, 0), (128, 0),
}


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), LAYER_PROPERTIES)
    if os.path.isfile(lyp):
        view.load_layer_props(lyp)
    view.max_hier()

    # Hide what is not in SHOWN and thin out the MIM plates over the devices
    layer_iter = view.begin_layers()
    while not layer_iter.at_end():
        props = layer_iter.current()
        key = (props.source_layer, props.source_datatype)
        props.visible = key in SHOWN
        if key in {(36, 0), (67, 0), (126, 0)}:
            props.dither_pattern = 5
        view.set_layer_properties(layer_iter, props)
        layer_iter.next()

    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("--height", type=int, default=960)
    args = parser.parse_args()
    render(args.gds, args.png, args.width, args.height)
    print(f"{args.png}: {os.path.getsize(args.png)} bytes")


if __name__ == "__main__":
    main()
