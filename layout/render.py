# =============================================================================
# render.py  --  PNG of a drawn cell for the datasheet
# =============================================================================
# Run as `python3 layout/render.py CELL.gds OUT.png`; draws the device and
# routing layers only.

import sys
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
colors = {
    "1/0": 0x00cc00,    # Activ
    "5/0": 0xcc0000,    # GatPoly
    "8/0": 0x0000ff,    # Metal1
    "10/0": 0xff00ff,   # Metal2
    "30/0": 0x00aaaa,   # Metal3
    "50/0": 0xaaaa00,   # Metal4
    "67/0": 0xff8800,   # Metal5
    "126/0": 0x884400,  # TopMetal1
    "36/0": 0x555555,   # MIM
}

view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(gds, True)
view.max_hier()
layers = view.begin_layers()
while not layers.at_end():
    props = layers.current()
    key = "%d/%d" % (props.source_layer, props.source_datatype)
    props.visible = key in colors
    if props.visible:
        props.fill_color = colors[key]
        props.frame_color = colors[key]
        props.dither_pattern = 5
    view.set_layer_properties(layers, props)
    layers.next()
view.zoom_fit()
view.save_image(png, 1200, 700)
