# ==============================================================================
# tp_core_layout.py  PNG of the drawn core, run by make layout-png
# ==============================================================================
import sys

import klayout.db as db
import klayout.lay as lay

# ---- Layers shown ------------------------------------------------------------
# Fill colour and GDS layer, bottom first.
SHOWN = [
    (0x9c9c9c, (64, 20)),    # nwell
    (0x3cb44b, (65, 20)),    # diff
    (0x2e8b57, (65, 44)),    # tap
    (0xe6194b, (66, 20)),    # poly
    (0x911eb4, (67, 20)),    # li1
    (0x4363d8, (68, 20)),    # met1
    (0xf58231, (69, 20)),    # met2
    (0x42d4f4, (70, 20)),    # met3
    (0xbfef45, (89, 44)),    # capm
    (0xf032e6, (71, 20)),    # met4
]

WIDTH = 1600

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds)
view.max_hier()
for colour, (layer, datatype) in SHOWN:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = 0
    props.transparent = False
    view.insert_layer(view.end_layers(), props)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
box = view.cellview(0).cell.dbbox()
height = int(WIDTH * box.height() / box.width())
view.resize(WIDTH, height)
view.zoom_box(box.enlarged(box.width() * 0.01, box.width() * 0.01))
view.save_image(png, WIDTH, height)
