"""Layout pictures of the drawn blocks.

Generates doc/layout_core.png, layout_bias.png, layout_park.png and layout_fb.png from build/gds/ (`make layout`,
then `$PYTHON_EXE doc/plot_layout.py [BLOCK ...]`), with KLayout's own renderer at one scale for all.
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BLOCKS = ("core", "bias", "park", "fb")
PIXELS_PER_UM = 8
# (layer, datatype, colour, dither pattern: 0 solid, 1 hollow); drawn in this order, the last on top
SHOWN = [(31, 0, 0xe8f5e9, 0), (1, 0, 0x81c784, 0), (128, 0, 0x8d6e63, 0), (5, 0, 0xd32f2f, 0),
         (8, 0, 0x64b5f6, 0), (10, 0, 0xab47bc, 0), (30, 0, 0xfb8c00, 0), (50, 0, 0x26a69a, 0),
         (67, 0, 0x455a64, 1), (126, 0, 0x263238, 1)]


def plot(block):
    gds = os.path.join(ROOT, f"build/gds/reetia_{block}.gds")
    png = os.path.join(ROOT, f"doc/layout_{block}.png")
    view = lay.LayoutView()
    view.load_layout(gds, False)
    view.clear_layers()
    for layer, datatype, colour, dither in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = False
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    view.save_image(png, round(box.width() * PIXELS_PER_UM), round(box.height() * PIXELS_PER_UM))
    print(f"{png}: reetia_{block}, {box.width():.1f} x {box.height():.1f} um")


for name in sys.argv[1:] or BLOCKS:
    plot(name)
