# Generates doc/pz_network.png, the pole-zero network's layout, from build/gds/pz_network.gds (make layout-png)
import pya

# Lowest layer first, so that each covers the ones below it
LAYERS = [
    ("64/20", 0xd0d0a0, 0),  # n-wells
    ("65/20", 0x30a030, 0),  # diffusion stripes
    ("65/44", 0x208080, 0),  # taps
    ("66/20", 0xd03030, 0),  # gate bars
    ("68/20", 0x4060e0, 5),  # met1
    ("69/20", 0xc060c0, 5),  # met2
    ("70/20", 0x3060ff, 0),  # met3 bottom plates
    ("89/44", 0xe05030, 0),  # capm
    ("71/20", 0x20a020, 5),  # met4
]

view = pya.LayoutView()
view.load_layout("build/gds/pz_network.gds", True)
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
view.save_image("doc/pz_network.png", 600, 800)
