# Generates the layout pictures doc/CELL.png from build/gds/CELL.gds for each drawn cell below (make layout-png)
import pya

# The comparator's cells, drawn with Magic's device generators
COMPARATOR_LAYERS = [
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

# Each cell's layers, lowest first so that each covers the ones below it, and the picture's size in pixels
CELLS = {
    "sar_dac": ((800, 800), [
        ("68/20", 0xc0a000, 0),  # met1 bit lines
        ("69/20", 0xb0b0b0, 0),  # met2 VSS sheet and buses
        ("70/20", 0x3060ff, 0),  # met3 bottom plates
        ("89/44", 0xe05030, 0),  # capm
        ("71/20", 0x20a020, 5),  # met4 top plate mesh
    ]),
    "pz_network": ((600, 800), [
        ("64/20", 0xd0d0a0, 0),  # n-wells
        ("65/20", 0x30a030, 0),  # diffusion stripes
        ("65/44", 0x208080, 0),  # taps
        ("66/20", 0xd03030, 0),  # gate bars
        ("68/20", 0x4060e0, 5),  # met1
        ("69/20", 0xc060c0, 5),  # met2
        ("70/20", 0x3060ff, 0),  # met3 bottom plates
        ("89/44", 0xe05030, 0),  # capm
        ("71/20", 0x20a020, 5),  # met4
    ]),
    "preamp": ((800, 500), COMPARATOR_LAYERS),
    "strongarm": ((450, 750), COMPARATOR_LAYERS),
}

for cell, ((width, height), layers) in CELLS.items():
    view = pya.LayoutView()
    view.load_layout(f"build/gds/{cell}.gds", True)
    view.clear_layers()
    for source, colour, pattern in layers:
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
