# ------------------------------------------------------------------------------
# plot_layout.py  draws doc/ppp_core_layout.png from the built core
# ------------------------------------------------------------------------------
import os
import sys

import klayout.lay as lay

LAYERS = {
    "64/20": ("nwell", 0xC0C0C0),
    "65/20": ("diffusion", 0x2E8B57),
    "66/20": ("poly", 0xB22222),
    "68/20": ("metal1", 0x1E5AFF),
    "69/20": ("metal2", 0xE040E0),
    "70/20": ("metal3", 0x20B0B0),
    "71/20": ("metal4", 0xE0A000),
    "89/44": ("mim", 0x703000),
}

WIDTH = 1400


def main(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    view.max_hier()

    # a few layers, flat colours, light fill
    cellview = view.active_cellview()
    for spec, (name, colour) in LAYERS.items():
        layer, datatype = (int(v) for v in spec.split("/"))
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 2
        props.width = 0
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()

    box = cellview.cell.dbbox()
    height = int(WIDTH * box.height() / box.width())
    os.makedirs(os.path.dirname(png) or ".", exist_ok=True)
    view.save_image(png, WIDTH, height)


if __name__ == "__main__":
    arguments = sys.argv[1:3] or ["build/layout/ppp_core.gds", "doc/ppp_core_layout.png"]
    main(*arguments)
