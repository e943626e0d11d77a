# Generates doc/preamp.png and doc/strongarm.png from their GDS in build/gds (make layout-png)
import pya

# Lowest layer first, so that each covers the ones below it
LAYERS = [
    ("64/20", 0xd8d8ff, 0),  # nwell
    ("65/20", 0x40b040, 0),  # diffusion
    ("66/20", 0xe03030, 0),  # poly
    ("67/20", 0xa060c0, 9),  # local interconnect
    ("68/20", 0x3080ff, 5),  # met1
    ("69/20", 0xc0a000, 9),  # met2
    ("70/20", 0x20a0a0, 5),  # met3
    ("89/44", 0xe08030, 0),  # capm
    ("71/20", 0x808080, 9),  # met4
]

for cell, width, height in (("preamp", 800, 500), ("strongarm", 450, 750)):
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", True)
    view.clear_layers()
    for source, colour, pattern in LAYERS:
        layer = pya.LayerPropertiesNode()
        layer.source = source + "@1"
        layer.fill_color = colour
        layer.frame_color = colour
        layer.dither_pattern = pattern
        view.insert_layer(view.end_layers(), layer)
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier_levels = 99
    view.zoom_fit()
    view.save_image(f"doc/{cell}.png", width, height)
