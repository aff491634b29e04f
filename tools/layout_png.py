# Picture of the core layout, for KLayout in batch:
#     klayout -zz -r tools/layout_png.py -rd gds=build/layout/core.gds -rd png=doc/core_layout.png

import sys

import pya

# Layers shown, bottom first: (layer, datatype, fill colour, dither pattern)
LAYERS = [
    (64, 20, 0xC8E6C9, 2, "nwell"),
    (65, 20, 0x4CAF50, 1, "diff"),
    (66, 20, 0xE53935, 1, "poly"),
    (67, 20, 0x8D6E63, 2, "li1"),
    (68, 20, 0x1E88E5, 2, "met1"),
    (69, 20, 0xAB47BC, 2, "met2"),
    (70, 20, 0x00ACC1, 3, "met3"),
    (89, 44, 0xFDD835, 3, "capm"),
    (71, 20, 0xFB8C00, 5, "met4"),
]
WIDTH = 1800


def main():
    for name in ("gds", "png"):
        if name not in globals():
            sys.exit(f"layout_png: give -rd {name}=PATH")
    print(f"layout_png: reading {gds}", flush=True)

    view = pya.LayoutView()
    view.load_layout(gds, True)
    view.max_hier()
    view.clear_layers()
    for layer, datatype, colour, dither, name in LAYERS:
        properties = pya.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = dither
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)

    # Fit the picture to the drawing, and keep its width
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox().enlarged(5, 5)
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.zoom_box(box)
    view.save_image(png, WIDTH, height)
    print(f"layout_png: wrote {png}, {WIDTH} x {height}", flush=True)


main()
