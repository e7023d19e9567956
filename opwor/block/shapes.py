"""Rectangles, orientations and generated vias."""

from fractions import Fraction

# (a, b, c, d): x' = a x + b y, y' = c x + d y
ORIENTATIONS = {
    "N": (1, 0, 0, 1),
    "S": (-1, 0, 0, -1),
    "W": (0, -1, 1, 0),
    "E": (0, 1, -1, 0),
    "FN": (-1, 0, 0, 1),
    "FS": (1, 0, 0, -1),
    "FW": (0, 1, 1, 0),
    "FE": (0, -1, -1, 0),
}

# Orientations that keep a vertical bus vertical.
UPRIGHT = ("N", "S", "FN", "FS")


def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def turn(rect, orient):
    a, b, c, d = ORIENTATIONS[orient]
    x1, y1, x2, y2 = rect
    return box(a * x1 + b * y1, c * x1 + d * y1, a * x2 + b * y2, c * x2 + d * y2)


def shift(rect, dx, dy):
    x1, y1, x2, y2 = rect
    return (x1 + dx, y1 + dy, x2 + dx, y2 + dy)


def place(rect, orient, size, x, y):
    """A macro's rect after a DEF placement: turned, then moved so that the turned outline starts at (x, y)."""
    outline = turn((0, 0, size[0], size[1]), orient)
    return shift(turn(rect, orient), x - outline[0], y - outline[1])


def path_rect(start, end, width):
    """The rect of a DEF wire segment, or its centre line when the DEF gives no width."""
    # Special wiring ends flush with its end points, so only the sides get half the width.
    if width is None:
        return box(*start, *end)
    half = Fraction(width, 2)
    (x1, y1), (x2, y2) = start, end
    if y1 == y2 and x1 != x2:
        return (min(x1, x2), y1 - half, max(x1, x2), y1 + half)
    if x1 == x2 and y1 != y2:
        return (x1 - half, min(y1, y2), x1 + half, max(y1, y2))
    return (min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def inside(rect, outer):
    return outer[0] <= rect[0] and outer[1] <= rect[1] and rect[2] <= outer[2] and rect[3] <= outer[3]


def via_array(cut_size, layers, cut_spacing, enclosure, rowcol=(1, 1), origin=(0, 0), offset=(0, 0, 0, 0)):
    """The shapes of a generated via, as (layer, rect) about its origin."""
    bottom, cut, top = layers
    rows, columns = rowcol
    width = columns * cut_size[0] + (columns - 1) * cut_spacing[0]
    height = rows * cut_size[1] + (rows - 1) * cut_spacing[1]
    left, low = Fraction(-width, 2), Fraction(-height, 2)

    # lay out the cuts, left to right and bottom up
    shapes = []
    for row in range(rows):
        for column in range(columns):
            x = left + column * (cut_size[0] + cut_spacing[0])
            y = low + row * (cut_size[1] + cut_spacing[1])
            shapes.append((cut, (x, y, x + cut_size[0], y + cut_size[1])))

    # add the enclosing metals
    array = (left, low, -left, -low)
    shapes.append((bottom, (array[0] - enclosure[0] + offset[0], array[1] - enclosure[1] + offset[1],
                            array[2] + enclosure[0] + offset[0], array[3] + enclosure[1] + offset[1])))
    shapes.append((top, (array[0] - enclosure[2] + offset[2], array[1] - enclosure[3] + offset[3],
                         array[2] + enclosure[2] + offset[2], array[3] + enclosure[3] + offset[3])))
    return [(layer, shift(rect, origin[0], origin[1])) for layer, rect in shapes]
