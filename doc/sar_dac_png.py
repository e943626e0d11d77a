# Generates doc/sar_dac.png, the DAC array's layout, from build/gds/sar_dac.gds (make layout-png)
import pya

# Lowest layer first, so that each covers the ones below it
LAYERS = [
    ("68/20", 0xc0a000, 0),  # met1 bit lines
    ("69/20", 0xb0b0b0, 0),  # met2 VSS sheet and buses
    ("70/20", 0x3060ff, 0),  # met3 bottom plates
    ("89/44", 0xe05030, 0),  # capm
    ("71/20", 0x20a020, 5),  # met4 top plate mesh
]

view = pya.LayoutView()
view.load_layout("build/gds/sar_dac.gds", True)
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
view.save_image("doc/sar_dac.png", 800, 800)
