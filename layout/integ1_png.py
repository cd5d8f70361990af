# Draws build/layout/integ1.gds into doc/integ1_layout.png (the layout
# document's picture): metals 2 to 5, the MIM top plates and the devices.
#   klayout -zz -r layout/integ1_png.py
import pya

LAYERS = [  # (layer, datatype, colour, dither) from the bottom up
    ((64, 20), 0xd0e8d0, 1),   # nwell
    ((65, 20), 0x40a040, 0),   # diff
    ((66, 20), 0xc03030, 0),   # poly
    ((68, 20), 0x3050c0, 5),   # met1
    ((69, 20), 0x20a0a0, 5),   # met2
    ((70, 20), 0xa0a020, 9),   # met3
    ((89, 44), 0xe08020, 9),   # capm
    ((71, 20), 0x8040c0, 9),   # met4
    ((72, 20), 0x606060, 9),   # met5
]

view = pya.LayoutView()
view.load_layout("build/layout/integ1.gds", False)
view.clear_layers()
for (ld, colour, dither) in LAYERS:
    lp = pya.LayerPropertiesNode()
    lp.source = "%d/%d@1" % ld
    lp.fill_color = colour
    lp.frame_color = colour
    lp.dither_pattern = dither
    lp.width = 0
    view.insert_layer(view.end_layers(), lp)
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image("doc/integ1_layout.png", 1100, 1150)
