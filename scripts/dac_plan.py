"""DAC array plan shared by the netlist and the layout: the unit, the lines and where each unit sits."""

BITS = 10
SIDE = 32
UNIT_UM = 2.0
HALF = SIDE // 2


def units_per_line():
    lines = {f"B{bit}": 2 ** bit for bit in reversed(range(BITS))}
    lines["BD"] = 1
    return lines


# Quadrant pattern
# One 16 x 16 quadrant is mirrored into the other three, so every line of four units or more is
# symmetric about both centre lines. In the quadrant, B9 takes every cell whose coordinates sum to an
# odd number. The even cells of each quadrant row carry four B8, two B7, one B6 and one cell of the
# lower lines, shifted from row to row so that the lines spread over the columns too.
def quadrant_line(i, j):
    if (i + j) % 2:
        return "B9"
    place = (i // 2 - 5 * j) % 8
    if place % 2:
        return "B8"
    if place % 4 == 2:
        return "B7"
    if place == 4:
        return "B6"
    for bit, step in ((5, 2), (4, 4), (3, 8), (2, 16)):
        if j % step == step // 2:
            return f"B{bit}"
    return None


# The four cells at the centre hold what cannot be mirrored: B1 on one diagonal, B0 and BD on the other.
CENTRE = {(HALF, HALF): "B1", (HALF - 1, HALF - 1): "B1", (HALF, HALF - 1): "B0", (HALF - 1, HALF): "BD"}


def placement():
    """Line of each unit, by (column, row) from the lower left corner of the 32 x 32 array."""
    places = {}
    for i in range(HALF):
        for j in range(HALF):
            line = quadrant_line(i, j)
            for column in (HALF + i, HALF - 1 - i):
                for row in (HALF + j, HALF - 1 - j):
                    places[column, row] = line or CENTRE[column, row]
    return dict(sorted(places.items(), key=lambda item: (item[0][1], item[0][0])))


def dummies():
    """The ring of dummy units around the array, in the same grid."""
    ring = range(-1, SIDE + 1)
    return [(column, row) for row in ring for column in ring if column in (-1, SIDE) or row in (-1, SIDE)]
