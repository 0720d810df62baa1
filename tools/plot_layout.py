#!/usr/bin/env python3
# ==============================================================================
# plot_layout.py  PNG of a GDS layout's main layers
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# sky130 GDS layer, datatype, fill colour, dither pattern
LAYERS = [
    ("nwell", 64, 20, 0xb0d0b0, 0),
    ("diff",  65, 20, 0x20a020, 0),
    ("tap",   65, 44, 0x808020, 0),
    ("poly",  66, 20, 0xe04040, 3),
    ("li1",   67, 20, 0x9f5fdf, 1),
    ("met1",  68, 20, 0x2050ff, 0),
    ("met2",  69, 20, 0xff9f1f, 0),
    ("met3",  70, 20, 0x10c0c0, 0),
]


def main(gds, png, width=1400):
    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()
    box = top.dbbox()
    height = max(200, int(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()

    # only the main layers, drawn in this order
    view.clear_layers()
    for name, layer, datatype, color, dither in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.name = name
        props.fill_color = 0xff000000 | color
        props.frame_color = 0xff000000 | color
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)

    view.zoom_box(box.enlarged(2.0, 2.0))
    view.save_image_with_options(png, width, height, 0, 0, 0, box.enlarged(2.0, 2.0), False)
    print(f"{png}: {width} x {height} px, cell {top.name} {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_layout.py LAYOUT.gds OUT.png")
    main(sys.argv[1], sys.argv[2])
