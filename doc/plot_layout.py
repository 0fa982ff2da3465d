"""Pixel layout plot.

Generates doc/pixel_layout.png from build/layout/pixel.gds (run `make layout`
first). Needs Python with the klayout module.
"""
import sys

import klayout.db as db
import klayout.lay as lay

GDS = "build/layout/pixel.gds"
PNG = "doc/pixel_layout.png"

# Layers drawn, bottom first: GDS layer, datatype, name, colour
LAYERS = [
    (64, 20, "nwell", 0xc8c8ff),
    (65, 20, "diff", 0x40c040),
    (66, 20, "poly", 0xd04040),
    (67, 20, "li", 0x9060c0),
    (68, 20, "met1", 0x4080ff),
    (69, 20, "met2", 0xe0a020),
    (70, 20, "met3", 0x20b0b0),
    (89, 44, "capm", 0xff60a0),
    (71, 20, "met4", 0x806040),
]


def main():
    print(f"plot_layout: reading {GDS}")
    view = lay.LayoutView()
    view.load_layout(GDS, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, name, colour in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    view.save_image(PNG, 900, 1000)
    print(f"plot_layout: wrote {PNG}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
