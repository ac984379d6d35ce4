#!/usr/bin/env python3
"""Draws a GDS layout to a small PNG with KLayout: python3 scripts/plot_layout.py IN.gds OUT.png"""
import sys

import klayout.lay as lay

# GDS layer, datatype, colour, stipple, name
LAYERS = [
    (69, 20, 0x3a7bd5, 5, "met2"),
    (70, 20, 0x2ca02c, 9, "met3"),
    (89, 44, 0x8c564b, 1, "capm"),
    (71, 20, 0xd62728, 3, "met4"),
    (72, 20, 0xff9900, 2, "met5"),
]
WIDTH = 800


def main():
    source, target = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.load_layout(source, True)
    view.clear_layers()
    for layer, datatype, colour, stipple, name in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{layer}/{datatype}@1"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    box = view.active_cellview().layout().top_cell().dbbox()
    view.zoom_box(box.enlarged(1, 1))
    height = int(WIDTH * (box.height() + 2) / (box.width() + 2))
    view.save_image(target, WIDTH, height)


if __name__ == "__main__":
    main()
