#!/usr/bin/env python3
"""Draws the DAC array (cells/sar_dac.spice) for sky130A: python3 scripts/draw_dac.py build/gds/sar_dac.gds"""

import argparse
from pathlib import Path

import klayout.db as db

from dac_plan import SIDE, UNIT_UM, dummies, placement, units_per_line

LAYERS = {
    "met1": (68, 20), "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
    "met2.pin": (69, 16), "met2.label": (69, 5), "met4.pin": (71, 16), "met4.label": (71, 5),
}

# Unit cell, in um from its lower left corner
# The bottom plate reaches 1 um left of the MIM to carry the via down to the bit line, since a via2
# may not sit under capm. Neighbouring plates keep 1.34 um from a MIM (Magic's capm.11).
PITCH_X = 4.4
PITCH_Y = 4.0
CAPM = (1.4, 1.0)
CENTRE_X, CENTRE_Y = CAPM[0] + UNIT_UM / 2, CAPM[1] + UNIT_UM / 2
PLATE = (0.4, 0.5, 3.54, 3.5)
VIA3_OFFSETS = (-0.4, 0.0, 0.4)
PAD = (CENTRE_X - 0.6, CENTRE_Y - 0.6, CENTRE_X + 0.6, CENTRE_Y + 0.6)

# Bit lines and taps
# Each row carries its lines on met1 tracks under the plates, at most six (B9 to B6 and one or two lower
# lines). A VSS sheet on met2 lies between them and everything above, so no bit line sees the top
# plate. Each unit reaches its track through a stacked via1 and via2 in a hole of the sheet, and the
# hole stays under the unit's own plate.
TRACK_Y = (1.0, 1.4, 1.8, 2.2, 2.6, 3.0)
TRACK_WIDTH = 0.26
TAP_X = 0.9
TAP_PAD = 0.37
SHEET_SPACE = 0.3
BUS_WIDTH = 0.4
BUS_PITCH = 0.8
BUS_BOTTOM = -6.0

# Top plate mesh on met4: a strap along each row and each column, through the middle of every MIM
STRAP = 0.8
MESH_END = 1.0


def tracks_of_row(lines_in_row):
    """Track index of each line in a row: B9 to B6 in fixed places, the lower lines after them."""
    fixed = {"B9": 0, "B8": 1, "B7": 2, "B6": 3}
    lower = [line for line in units_per_line() if line in lines_in_row and line not in fixed]
    return {**{line: fixed[line] for line in lines_in_row if line in fixed}, **{line: 4 + n for n, line in enumerate(lower)}}


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.top = self.layout.create_cell("sar_dac")

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layers[layer]).insert(db.DBox(x1, y1, x2, y2))

    def square(self, layer, x, y, side, cell=None):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2, cell)

    def pin(self, layer, name, x1, y1, x2, y2):
        self.box(f"{layer}.pin", x1, y1, x2, y2)
        self.top.shapes(self.layers[f"{layer}.label"]).insert(db.DText(name, db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))))


def draw_unit(drawing):
    unit = drawing.layout.create_cell("sar_dac_unit")
    x, y = CAPM
    drawing.box("capm", x, y, x + UNIT_UM, y + UNIT_UM, unit)
    drawing.box("met3", *PLATE, unit)
    for dx in VIA3_OFFSETS:
        for dy in VIA3_OFFSETS:
            drawing.square("via3", CENTRE_X + dx, CENTRE_Y + dy, 0.2, unit)
    drawing.box("met4", *PAD, unit)
    return unit


def draw(path):
    drawing = Drawing()
    unit = draw_unit(drawing)
    places = placement()
    lines = list(units_per_line())

    def origin(column, row):
        return column * PITCH_X, row * PITCH_Y

    # Units and dummies
    for column, row in [*places, *dummies()]:
        drawing.top.insert(db.DCellInstArray(unit.cell_index(), db.DTrans(db.DVector(*origin(column, row)))))

    # Dummies: bottom plate onto the sheet, top plate down to the bottom plate
    for column, row in dummies():
        x, y = origin(column, row)
        drawing.square("via2", x + TAP_X, y + CENTRE_Y, 0.2)
        drawing.square("via3", x + TAP_X, y + CENTRE_Y, 0.2)
        drawing.box("met4", x + TAP_X - 0.2, y + CENTRE_Y - 0.2, x + PAD[0], y + CENTRE_Y + 0.2)

    # Taps and tracks
    holes = db.Region()
    right_end = (SIDE - 1) * PITCH_X + PLATE[2]
    bus_x = {line: -PITCH_X - 1.0 - BUS_PITCH * n for n, line in enumerate(lines)}
    bus_top = {}
    for row in range(SIDE):
        in_row = {places[column, row] for column in range(SIDE)}
        tracks = tracks_of_row(in_row)
        for column in range(SIDE):
            x, y = origin(column, row)
            tap_y = y + TRACK_Y[tracks[places[column, row]]]
            drawing.square("via2", x + TAP_X, tap_y, 0.2)
            drawing.square("met2", x + TAP_X, tap_y, TAP_PAD)
            drawing.square("via1", x + TAP_X, tap_y, 0.15)
            hole = TAP_PAD / 2 + SHEET_SPACE
            holes.insert(db.DBox(x + TAP_X - hole, tap_y - hole, x + TAP_X + hole, tap_y + hole).to_itype(drawing.layout.dbu))
        for line, track in tracks.items():
            track_y = row * PITCH_Y + TRACK_Y[track]
            drawing.box("met1", bus_x[line] - 0.2, track_y - TRACK_WIDTH / 2, right_end, track_y + TRACK_WIDTH / 2)
            drawing.square("via1", bus_x[line], track_y, 0.15)
            bus_top[line] = track_y + 0.2

    # Bit line buses, left of the array
    for line in lines:
        x = bus_x[line]
        drawing.box("met2", x - BUS_WIDTH / 2, BUS_BOTTOM, x + BUS_WIDTH / 2, bus_top[line])
        drawing.pin("met2", line, x - BUS_WIDTH / 2, BUS_BOTTOM, x + BUS_WIDTH / 2, BUS_BOTTOM + 1.0)

    # VSS sheet under the whole array and its ring
    sheet = db.DBox(-PITCH_X, -PITCH_Y, (SIDE + 1) * PITCH_X, (SIDE + 1) * PITCH_Y).to_itype(drawing.layout.dbu)
    drawing.top.shapes(drawing.layers["met2"]).insert(db.Region(sheet) - holes)
    drawing.pin("met2", "VSS", -PITCH_X + 0.5, -PITCH_Y + 0.5, -PITCH_X + 1.5, -PITCH_Y + 1.5)

    # Top plate mesh
    # The straps stop short of the dummies' met4. Along a row they reach the start of the next
    # place's bottom plate, as they do between units.
    for row in range(SIDE):
        y = row * PITCH_Y + CENTRE_Y
        drawing.box("met4", -MESH_END, y - STRAP / 2, SIDE * PITCH_X + PLATE[0], y + STRAP / 2)
    for column in range(SIDE):
        x = column * PITCH_X + CENTRE_X
        drawing.box("met4", x - STRAP / 2, -MESH_END, x + STRAP / 2, SIDE * PITCH_Y + MESH_END)

    # TOP leaves between the dummies of the two centre columns
    exit_x = (SIDE // 2) * PITCH_X - 0.3
    exit_top = (SIDE + 1) * PITCH_Y + CENTRE_Y
    drawing.box("met4", exit_x - STRAP / 2, (SIDE - 1) * PITCH_Y + CENTRE_Y, exit_x + STRAP / 2, exit_top)
    drawing.pin("met4", "TOP", exit_x - STRAP / 2, exit_top - 1.0, exit_x + STRAP / 2, exit_top)

    # The sheet is one polygon with a thousand holes: split it into short GDS records.
    options = db.SaveLayoutOptions()
    options.gds2_max_vertex_count = 600
    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path), options)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    draw(parser.parse_args().gds)


if __name__ == "__main__":
    main()
