# ==========================================================================
# plot_layout.py    PNG of the drawn biquad core from its GDS
# ==========================================================================
#
# Usage: $PYTHON_EXE layout/plot_layout.py [GDS] [PNG]

import sys

import klayout.lay as lay

gds = sys.argv[1] if len(sys.argv) > 1 else "build/gds/kazeli_biquad.gds"
png = sys.argv[2] if len(sys.argv) > 2 else "doc/kazeli_biquad_layout.png"

# SKY130 GDS layer, datatype, colour, dither pattern
LAYERS = [
    ("nwell",  64, 20, 0x9a9a9a, 9),
    ("diff",   65, 20, 0x2e8b2e, 0),
    ("tap",    65, 44, 0x2e8b2e, 0),
    ("poly",   66, 20, 0xd02020, 0),
    ("li",     67, 20, 0x8060c0, 5),
    ("met1",   68, 20, 0x3070e0, 5),
    ("met2",   69, 20, 0xe0a020, 5),
    ("met3",   70, 20, 0x20b0b0, 5),
    ("capm",   89, 44, 0xe040a0, 0),
    ("met4",   71, 20, 0x6a3fb0, 3),
]

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
index = view.load_layout(gds, True)
view.clear_layers()
for name, layer, datatype, colour, dither in LAYERS:
    props = lay.LayerPropertiesNode()
    props.source = f"{layer}/{datatype}@1"
    props.name = name
    props.fill_color = colour
    props.frame_color = colour
    props.dither_pattern = dither
    props.transparent = True
    view.insert_layer(view.end_layers(), props)
view.max_hier()
view.zoom_fit()
view.save_image(png, 1200, 500)
