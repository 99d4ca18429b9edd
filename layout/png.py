#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# png.py    generates doc/sustz_core_layout.png from the core GDS
# ------------------------------------------------------------------------------
# Runs with the Python that carries the klayout module ($PYTHON_EXE).

import sys

import klayout.lay as lay

# ---- Layers shown -------------------------------------------------------------

LAYERS = [
    # layer, datatype, fill colour, name
    (64, 20, 0xa0a0ff, "nwell"),
    (65, 20, 0x00c000, "diff"),
    (65, 44, 0x008000, "tap"),
    (66, 20, 0xff0000, "poly"),
    (66, 13, 0x800000, "poly resistor"),
    (67, 20, 0xb000b0, "li"),
    (68, 20, 0x0000ff, "met1"),
    (69, 20, 0xff00ff, "met2"),
    (70, 20, 0x00c0c0, "met3"),
    (89, 44, 0x806000, "capm"),
    (71, 20, 0xff8000, "met4"),
]

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/sustz_core.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/sustz_core_layout.png"

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "true")
index = view.load_layout(gds, True)
view.clear_layers()
for layer, datatype, colour, name in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 9 if (layer, datatype) == (89, 44) else (5 if layer < 69 else 1)
    props.width = 2 if (layer, datatype) == (89, 44) else 1
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
box = view.cellview(index).layout().top_cell().dbbox()
width = 1600
view.save_image(png, width, int(width * box.height() / box.width()) + 1)
print(f"wrote {png}")
