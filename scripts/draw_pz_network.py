#!/usr/bin/env python3
"""Draws the pole-zero network (cells/pz_network.spice) for sky130A: python3 scripts/draw_pz_network.py OUT.gds"""

import argparse
from pathlib import Path

import klayout.db as db

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44), "npc": (95, 20),
    "nsdm": (93, 44), "psdm": (94, 20), "lvtn": (125, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20),
    "capm": (89, 44),
}
PIN_LAYERS = {"met1": (68, 16, 5), "met2": (69, 16, 5), "met3": (70, 16, 5), "met4": (71, 16, 5)}

# Device strings: one diffusion stripe per string under three common poly bars, in um
WIDTH = 0.84
LENGTH = 20.0
STRIPE_SPACE = 0.27
PITCH = WIDTH + STRIPE_SPACE
END = 0.29
BETWEEN = 0.29
HEIGHT = 3 * LENGTH + 2 * BETWEEN + 2 * END
BAR_PAD = 0.5
POLY_SPACE = 0.21
ENDCAP = 0.13
TAP_WIDTH = 0.5
TAP_GAP = 0.3
WELL_MARGIN = 0.18
RING_GAP = 0.5

# Active strings along each row; each row also gets a dummy string at both ends
MAIN_ROW = ["copy"] * 10 + ["feedback"] + ["copy"] * 10
REPLICA_ROW = ["replica"] * 5

# MIM array: 9 x 5 places, the 21 units in the middle 7 x 3 and a ring of dummies.
# Cf sits in the middle of the top row, next to the devices, and the trim in the middle of the bottom ring.
# A plate that is not a MIM's own keeps 1.34 um from it (Magic's capm.11), which sets the 10.2 um slot.
CAP = 8.5
SLOT = 10.2
PLATE_MARGIN = 0.14
COLUMNS, ROWS = 9, 5
CF_PLACE = (4, 3)
TRIM_PLACE = (4, 0)
TRIM = 3.3
INJ_CAP = 6.92
LINK = 0.4
NECK = 0.8
NECK_OFFSET = -2.5
# Magic counts met4 over a MIM as coupling to its bottom plate, so every unit, Cf too, carries the same met4 cross
# out to just past its plate. Only the links between units then differ between Cf and C_d.
ARM_BEYOND = 0.3


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.layers = {name: self.layout.layer(*number) for name, number in LAYERS.items()}
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        self.top.shapes(self.layers[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def square(self, layer, x, y, side):
        self.box(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def pin(self, layer, name, x1, y1, x2, y2):
        pin, pin_type, label_type = PIN_LAYERS[layer]
        self.box(layer, x1, y1, x2, y2)
        self.top.shapes(self.layout.layer(pin, pin_type)).insert(db.DBox(x1, y1, x2, y2))
        position = db.DTrans(db.DVector((x1 + x2) / 2, (y1 + y2) / 2))
        self.top.shapes(self.layout.layer(pin, label_type)).insert(db.DText(name, position))

    def contacts(self, layer, x1, y1, x2, y2, size, space):
        """A centred array of square cuts that fits in the box."""
        columns = max(1, int((x2 - x1 + space) // (size + space)))
        rows = max(1, int((y2 - y1 + space) // (size + space)))
        x0 = (x1 + x2) / 2 - (columns * size + (columns - 1) * space) / 2
        y0 = (y1 + y2) / 2 - (rows * size + (rows - 1) * space) / 2
        for column in range(columns):
            for row in range(rows):
                x = round((x0 + column * (size + space)) / 0.005) * 0.005
                y = round((y0 + row * (size + space)) / 0.005) * 0.005
                self.box(layer, x, y, x + size, y + size)

    def licons(self, x1, y1, x2, y2):
        self.contacts("licon", x1, y1, x2, y2, 0.17, 0.17)

    def mcons(self, x1, y1, x2, y2):
        self.contacts("mcon", x1, y1, x2, y2, 0.17, 0.19)

    def via_stack(self, x, y, low, high):
        """Vias from metal layer low to high (1 = met1) centred on x, y, with landing pads."""
        pads = {1: 0.32, 2: 0.37, 3: 0.5, 4: 0.5}
        cuts = {1: ("via1", 0.15), 2: ("via2", 0.2), 3: ("via3", 0.2)}
        for level in range(low, high):
            layer, size = cuts[level]
            self.square(layer, x, y, size)
        for level in range(low, high + 1):
            self.square(f"met{level}", x, y, pads[level])


def poly_contacts(drawing, x, bars):
    """A column of poly contacts at x (its left edge) on each bar, joined on li, with its npc.

    Returns the contacts' lower edges."""
    spots = []
    for bottom, top in bars:
        y = bottom + 1.0
        while y + 0.17 <= top - 1.0:
            drawing.box("licon", x, y, x + 0.17, y + 0.17)
            spots.append(y)
            y += 2.0
    drawing.box("npc", x - 0.1, bars[0][0] + 0.9, x + 0.27, bars[-1][1] - 0.9)
    drawing.box("li", x, spots[0] - 0.08, x + 0.17, spots[-1] + 0.25)
    return spots


def draw_row(drawing, x0, y0, count, stub_bottom):
    """One row of strings under three gate bars: the active strings from x0, a dummy string at each end, the well's
    taps on three sides and the well, with the sources on top. Returns the places that the wiring needs."""
    right = x0 + (count - 1) * PITCH + WIDTH
    reach = BAR_PAD + POLY_SPACE + ENDCAP
    left_dummy, right_dummy = x0 - reach - WIDTH, right + reach
    active = [x0 + index * PITCH for index in range(count)]
    top = y0 + HEIGHT
    bars = [(y0 + END + k * (LENGTH + BETWEEN), y0 + END + k * (LENGTH + BETWEEN) + LENGTH) for k in range(3)]
    tap_left = left_dummy - BAR_PAD - TAP_GAP - TAP_WIDTH
    tap_right = right_dummy + WIDTH + BAR_PAD + TAP_GAP + TAP_WIDTH
    tap_bottom, tap_top = top + 0.4, top + 0.4 + TAP_WIDTH

    # Stripes and their end contacts
    for x in [left_dummy, *active, right_dummy]:
        drawing.box("diff", x, y0, x + WIDTH, top)
        for offset in (0.125, 0.545):
            drawing.box("licon", x + offset, y0 + 0.06, x + offset + 0.17, y0 + 0.23)
            drawing.box("licon", x + offset, top - 0.23, x + offset + 0.17, top - 0.06)
        drawing.box("mcon", x + 0.335, top - 0.23, x + 0.505, top - 0.06)

    # Gate bars, and the dummies' own gates on their well
    for bottom, bar_top in bars:
        drawing.box("poly", x0 - BAR_PAD, bottom, right + BAR_PAD, bar_top)
        drawing.box("poly", left_dummy - BAR_PAD, bottom, left_dummy + WIDTH + ENDCAP, bar_top)
        drawing.box("poly", right_dummy - ENDCAP, bottom, right_dummy + WIDTH + BAR_PAD, bar_top)
    gate_x = (x0 - 0.42, right + 0.25)
    for x in gate_x:
        spots = poly_contacts(drawing, x, bars)
        for y in spots:
            drawing.box("mcon", x, y, x + 0.17, y + 0.17)
        drawing.box("met1", x - 0.03, spots[0] - 0.06, x + 0.2, spots[-1] + 0.23)
    poly_contacts(drawing, left_dummy - 0.42, bars)
    poly_contacts(drawing, right_dummy + WIDTH + 0.25, bars)

    # Drains, each on a met1 stub down to stub_bottom
    for x in active:
        drawing.box("li", x + 0.045, y0 + 0.06, x + 0.795, y0 + 0.23)
        drawing.box("mcon", x + 0.335, y0 + 0.06, x + 0.505, y0 + 0.23)
        drawing.box("met1", x + 0.275, stub_bottom, x + 0.565, y0 + 0.26)

    # Well taps on three sides; the sides' li also takes the dummies' gates and lower ends
    drawing.box("tap", tap_left, y0, tap_left + TAP_WIDTH, tap_top)
    drawing.box("tap", tap_right - TAP_WIDTH, y0, tap_right, tap_top)
    drawing.box("tap", tap_left, tap_bottom, tap_right, tap_top)
    for x in (tap_left, tap_right - TAP_WIDTH):
        drawing.licons(x + 0.1, y0 + 0.1, x + TAP_WIDTH - 0.1, tap_bottom)
    drawing.licons(tap_left + TAP_WIDTH, tap_bottom + 0.1, tap_right - TAP_WIDTH, tap_top - 0.1)
    drawing.box("li", tap_left, y0 + 0.06, left_dummy - 0.25, tap_top)
    drawing.box("li", right_dummy + WIDTH + 0.25, y0 + 0.06, tap_right, tap_top)
    drawing.box("li", left_dummy - 0.3, y0 + 0.06, left_dummy + 0.795, y0 + 0.23)
    drawing.box("li", right_dummy + 0.045, y0 + 0.06, right_dummy + WIDTH + 0.3, y0 + 0.23)

    # Sources and the top taps on one li and met1 strip
    drawing.box("li", tap_left, top - 0.23, tap_right, tap_top)
    drawing.mcons(tap_left + 0.1, tap_bottom + 0.1, tap_right - 0.1, tap_top - 0.1)
    drawing.box("met1", tap_left, top - 0.26, tap_right, tap_top)

    # Implants, threshold and well
    drawing.box("psdm", left_dummy - 0.125, y0 - 0.125, right_dummy + WIDTH + 0.125, top + 0.125)
    for x in (tap_left, tap_right - TAP_WIDTH):
        drawing.box("nsdm", x - 0.125, y0 - 0.125, x + TAP_WIDTH + 0.125, tap_top + 0.125)
    drawing.box("nsdm", tap_left - 0.125, tap_bottom - 0.125, tap_right + 0.125, tap_top + 0.125)
    drawing.box("lvtn", left_dummy - 0.2, y0 - 0.2, right_dummy + WIDTH + 0.2, top + 0.2)
    well = (tap_left - WELL_MARGIN, y0 - 0.3, tap_right + WELL_MARGIN, tap_top + WELL_MARGIN)
    drawing.box("nwell", *well)

    return {"active": active, "gate_x": [x + 0.085 for x in gate_x], "gate_top": spots[-1], "gate_bottom": spots[0],
            "well": well, "tap_left": tap_left, "tap_right": tap_right,
            "top": top, "tap_top": tap_top}


def around(well):
    """The inner edge of a guard ring around a well."""
    x1, y1, x2, y2 = well
    return x1 - RING_GAP, y1 - RING_GAP, x2 + RING_GAP, y2 + RING_GAP


def draw_guard_ring(drawing, x1, y1, x2, y2, bottom=True):
    """Substrate taps on VSS in a ring whose inner edge is the box given; without its bottom side, the ring stands
    on another ring's top side."""
    outer = (x1 - TAP_WIDTH, y1 - TAP_WIDTH, x2 + TAP_WIDTH, y2 + TAP_WIDTH)
    low = outer[1] if bottom else y1
    sides = [(outer[0], low, x1, outer[3]), (x2, low, outer[2], outer[3]), (x1, y2, x2, outer[3])]
    if bottom:
        sides.append((x1, outer[1], x2, y1))
    for side in sides:
        drawing.box("tap", *side)
        drawing.box("li", *side)
        drawing.licons(side[0] + 0.1, side[1] + 0.1, side[2] - 0.1, side[3] - 0.1)
        drawing.box("psdm", side[0] - 0.125, side[1] - 0.125, side[2] + 0.125, side[3] + 0.125)
    return outer


def draw_mim(drawing, cx, cy, side, contact=(0.0, 0.0)):
    """A MIM with its plate and a 3 x 3 via3 contact on its top plate; returns the contact's centre."""
    half = side / 2
    margin = half + PLATE_MARGIN
    drawing.box("capm", cx - half, cy - half, cx + half, cy + half)
    drawing.box("met3", cx - margin, cy - margin, cx + margin, cy + margin)
    px, py = cx + contact[0], cy + contact[1]
    for dx in (-0.4, 0.0, 0.4):
        for dy in (-0.4, 0.0, 0.4):
            drawing.square("via3", px + dx, py + dy, 0.2)
    drawing.box("met4", px - 0.6, py - 0.6, px + 0.6, py + 0.6)
    return px, py


def tie_outward(drawing, px, py, cx, cy, direction, reach=0.6):
    """Top plate to bottom plate of a dummy, through a via3 on a tab of the plate beyond the MIM's outer edge."""
    dx, dy = direction
    edge = CAP / 2
    if dy:
        y_edge = cy + dy * edge
        drawing.box("met3", px - 0.5, y_edge, px + 0.5, y_edge + dy * reach)
        drawing.square("via3", px, y_edge + dy * 0.35, 0.2)
        drawing.box("met4", px - 0.25, py, px + 0.25, y_edge + dy * 0.6)
    else:
        x_edge = cx + dx * edge
        drawing.box("met3", x_edge, py - 0.5, x_edge + dx * reach, py + 0.5)
        drawing.square("via3", x_edge + dx * 0.35, py, 0.2)
        drawing.box("met4", px, py - 0.25, x_edge + dx * 0.6, py + 0.25)


def draw_capacitors(drawing, x0, y0):
    """The MIM array from its lower left corner; returns the centre of each place."""
    centre = {(column, row): (x0 + (column + 0.5) * SLOT, y0 + (row + 0.5) * SLOT)
              for column in range(COLUMNS) for row in range(ROWS)}

    def active(place):
        return 1 <= place[0] <= COLUMNS - 2 and 1 <= place[1] <= ROWS - 2

    def top_net(place):
        if place == CF_PLACE:
            return "IN"
        return "SUM1" if active(place) or place == TRIM_PLACE else "VSS"

    def bottom_net(place):
        return "CSA_OUT" if active(place) or place == TRIM_PLACE else "VSS"

    # Units, the trim and the dummies
    for place, (cx, cy) in centre.items():
        if place == TRIM_PLACE:
            draw_mim(drawing, cx, cy, TRIM)
            half = TRIM / 2 + PLATE_MARGIN
            drawing.box("met3", cx + NECK_OFFSET - NECK / 2, cy - half, cx, cy + half)
        elif active(place):
            draw_mim(drawing, cx, cy, CAP)
            arm = CAP / 2 + PLATE_MARGIN + ARM_BEYOND
            drawing.box("met4", cx - arm, cy - LINK / 2, cx + arm, cy + LINK / 2)
            drawing.box("met4", cx - LINK / 2, cy - arm, cx + LINK / 2, cy + arm)
        else:
            column, row = place
            direction = (0, 1) if row == ROWS - 1 else (0, -1) if row == 0 else (-1, 0) if column == 0 else (1, 0)
            # The dummy over Cf takes its contact aside, since IN passes over its middle.
            contact = (2.5, 0.0) if place == (CF_PLACE[0], CF_PLACE[1] + 1) else (0.0, 0.0)
            px, py = draw_mim(drawing, cx, cy, CAP, contact)
            tie_outward(drawing, px, py, cx, cy, direction)

    # Top plates on a met4 mesh through the centres, bottom plates on met3 necks off the centres
    for (column, row), (cx, cy) in centre.items():
        for neighbour in ((column + 1, row), (column, row + 1)):
            if neighbour not in centre:
                continue
            nx, ny = centre[neighbour]
            horizontal = neighbour[1] == row
            if top_net((column, row)) == top_net(neighbour) == "SUM1":
                if horizontal:
                    drawing.box("met4", cx, cy - LINK / 2, nx, cy + LINK / 2)
                else:
                    drawing.box("met4", cx - LINK / 2, cy, cx + LINK / 2, ny)
            if bottom_net((column, row)) == bottom_net(neighbour):
                if horizontal:
                    drawing.box("met3", cx, cy + NECK_OFFSET - NECK / 2, nx, cy + NECK_OFFSET + NECK / 2)
                else:
                    drawing.box("met3", cx + NECK_OFFSET - NECK / 2, cy, cx + NECK_OFFSET + NECK / 2, ny)
    return centre


def draw(path):
    drawing = Drawing("pz_network")

    # Main row: the feedback device in the middle of its 20 copies, in the well on CSA_OUT
    strap_y = -2.0
    main = draw_row(drawing, 0.0, 0.0, len(MAIN_ROW), strap_y - 0.2)
    feedback_x = main["active"][MAIN_ROW.index("feedback")] + WIDTH / 2
    copies_x = [x + WIDTH / 2 for x, kind in zip(main["active"], MAIN_ROW) if kind == "copy"]
    main_ring = draw_guard_ring(drawing, *around(main["well"]))

    # Replica row above it, centred on the feedback device, in the well on VCM_REPLICA
    link_y = main["well"][3] + RING_GAP + TAP_WIDTH / 2
    replica_y = main["well"][3] + 2 * RING_GAP + TAP_WIDTH + 0.3
    replica_x = feedback_x - ((len(REPLICA_ROW) - 1) * PITCH + WIDTH) / 2
    replica = draw_row(drawing, replica_x, replica_y, len(REPLICA_ROW), link_y - 0.2)
    draw_guard_ring(drawing, *around(replica["well"]), bottom=False)

    # VG_F: the gate bars of both rows and the replicas' drains on one met2 link between the rows
    for x in main["gate_x"]:
        drawing.via_stack(x, main["gate_top"] + 0.085, 1, 2)
        drawing.box("met2", x - 0.185, main["gate_top"], x + 0.185, link_y + 0.2)
    for x in replica["gate_x"]:
        drawing.box("met1", x - 0.115, link_y, x + 0.115, replica["gate_bottom"])
        drawing.via_stack(x, link_y, 1, 2)
    for x in replica["active"]:
        drawing.via_stack(x + WIDTH / 2, link_y, 1, 2)
    drawing.pin("met2", "VG_F", main["gate_x"][0] - 0.185, link_y - 0.2, main["gate_x"][1] + 0.185, link_y + 0.2)
    drawing.pin("met1", "VCM_REPLICA", replica["tap_left"], replica["tap_top"] - 0.5, replica["tap_right"],
                replica["tap_top"])

    # Cap array under the devices, centred on the feedback device
    top_y = -9.0
    cap_x = feedback_x - COLUMNS / 2 * SLOT
    cap_y = top_y - ROWS * SLOT
    centre = draw_capacitors(drawing, cap_x, cap_y)
    left_x = cap_x - 12.0

    # SUM1: a met2 strap under the copies' drains, down to the array's top plates beside Cf
    for x in copies_x:
        drawing.via_stack(x, strap_y, 1, 2)
    drawing.pin("met2", "SUM1", copies_x[0] - 0.2, strap_y - 0.2, copies_x[-1] + 0.2, strap_y + 0.2)
    sum_x = cap_x + (CF_PLACE[0] + 1) * SLOT
    sum_y = top_y + 1.5
    gap_y = cap_y + CF_PLACE[1] * SLOT + SLOT
    unit_x, unit_y = centre[CF_PLACE[0] + 1, CF_PLACE[1]]
    drawing.box("met2", sum_x - 0.2, sum_y, sum_x + 0.2, strap_y)
    drawing.via_stack(sum_x, sum_y, 2, 4)
    drawing.box("met4", sum_x - LINK / 2, gap_y - LINK / 2, sum_x + LINK / 2, sum_y)
    drawing.box("met4", sum_x - LINK / 2, gap_y - LINK / 2, unit_x + LINK / 2, gap_y + LINK / 2)
    drawing.box("met4", unit_x - LINK / 2, unit_y, unit_x + LINK / 2, gap_y + LINK / 2)

    # IN: the feedback device's drain straight down to Cf, and out to the left between two VSS shields
    in_y = top_y + 2.0
    cf_x, cf_y = centre[CF_PLACE]
    drawing.box("met1", feedback_x - 0.145, in_y, feedback_x + 0.145, strap_y)
    drawing.via_stack(feedback_x, in_y, 1, 4)
    drawing.box("met4", cf_x - LINK / 2, cf_y, cf_x + LINK / 2, in_y)
    drawing.box("met2", left_x, in_y - 0.2, feedback_x, in_y + 0.2)
    drawing.pin("met2", "IN", left_x, in_y - 0.2, left_x + 0.6, in_y + 0.2)
    for shield_y in (in_y - 1.0, in_y + 1.0):
        drawing.box("met2", left_x, shield_y - 0.2, feedback_x - 1.0, shield_y + 0.2)
        drawing.via_stack(left_x + 1.0, shield_y, 1, 2)
    drawing.box("met1", left_x + 0.85, in_y - 1.0, left_x + 1.15, in_y + 1.0)

    # C_inj at the left, its plate on IN and its top plate out to INJ
    # INJ takes the top plate because the test bench counts the charge that the INJ source delivers: the bottom
    # plate's 2 fF to the substrate on INJ would read as 2% of charge that never reaches IN. For the same reason
    # INJ is labelled on the top plate's pad, inside the plate on IN: a met4 run out to the edge put 0.49 fF from
    # INJ to the substrate, 2 LSB of the injection row at ff_hot.
    inj_x, inj_y = cap_x - 5.5, top_y - 4.5
    draw_mim(drawing, inj_x, inj_y, INJ_CAP)
    plate_top = inj_y + INJ_CAP / 2
    drawing.box("met3", inj_x - 0.5, plate_top, inj_x + 0.5, in_y + 0.25)
    drawing.via_stack(inj_x, in_y, 2, 3)
    drawing.pin("met4", "INJ", inj_x - 0.6, inj_y - 0.6, inj_x + 0.6, inj_y + 0.6)

    # VSS: the dummies through one of them to the lower shield, the shields to the devices' guard ring
    tie_x, tie_y = centre[2, ROWS - 1]
    edge = tie_y + CAP / 2
    drawing.box("met3", tie_x - 0.5, edge, tie_x + 0.5, edge + 1.4)
    drawing.via_stack(tie_x, edge + 1.1, 2, 3)
    drawing.box("met2", tie_x - 0.2, edge + 1.1, tie_x + 0.2, in_y - 1.0)
    ring_x = main_ring[0] + TAP_WIDTH / 2
    drawing.via_stack(ring_x, in_y + 1.0, 1, 2)
    drawing.mcons(ring_x - 0.1, main_ring[1] + 0.1, ring_x + 0.1, main_ring[1] + TAP_WIDTH - 0.1)
    drawing.pin("met1", "VSS", ring_x - 0.15, in_y + 1.0, ring_x + 0.15, main_ring[1] + TAP_WIDTH)

    # CSA_OUT: the main well's right taps on met1, round the right of the array to the bottom plates
    tap_x = main["tap_right"] - TAP_WIDTH / 2
    out_y = strap_y - 1.5
    drawing.mcons(tap_x - 0.1, 0.2, tap_x + 0.1, main["top"])
    drawing.pin("met1", "CSA_OUT", tap_x - 0.25, out_y, tap_x + 0.25, main["tap_top"])
    drawing.via_stack(tap_x, out_y, 1, 2)
    side_x = cap_x + COLUMNS * SLOT + 1.5
    entry_y = cap_y + 2 * SLOT
    neck_x = centre[COLUMNS - 2, 1][0] + NECK_OFFSET
    drawing.box("met2", tap_x, out_y - 0.2, side_x + 0.2, out_y + 0.2)
    drawing.box("met2", side_x - 0.2, entry_y, side_x + 0.2, out_y)
    drawing.box("met2", neck_x, entry_y - 0.2, side_x, entry_y + 0.2)
    drawing.via_stack(neck_x, entry_y, 2, 3)

    path.parent.mkdir(parents=True, exist_ok=True)
    drawing.layout.write(str(path))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    draw(parser.parse_args().gds)


if __name__ == "__main__":
    main()
