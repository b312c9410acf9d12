"""Planted layouts for the latch-up tests, drawn with klayout.db.

Every case has a contacted p+ tie with its Activ at TIE unless said otherwise, and N+
Activ (Activ without pSD) at a set distance from it. Distances are in um.
"""

import math

import klayout.db as db

from turlix.layout import kit
from turlix.rules.latchup import NSD_BLOCK, PWELL_BLOCK

TIE = (0.0, 0.0, 2.0, 2.0)
PSD_OVERLAP = 0.1

# a narrow bar along the tie's axis, so that its nearest and farthest edges differ by
# less than the kit's threshold probes do
BAR = 0.05
BAR_HEIGHT = 1.0

# a point-like N+ square
DOT = 0.05


def layout():
    drawing = db.Layout()
    drawing.dbu = 0.001
    return drawing, drawing.create_cell("case")


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(cell.layout().layer(*layer)).insert(db.DBox(x1, y1, x2, y2))


def tie(cell, x1=TIE[0], y1=TIE[1], x2=TIE[2], y2=TIE[3], contact=True):
    box(cell, kit.ACTIV, x1, y1, x2, y2)
    box(cell, kit.PSD, x1 - PSD_OVERLAP, y1 - PSD_OVERLAP, x2 + PSD_OVERLAP, y2 + PSD_OVERLAP)
    if contact:
        x, y, half = (x1 + x2) / 2, (y1 + y2) / 2, kit.CONT_SIZE / 2
        box(cell, kit.CONT, x - half, y - half, x + half, y + half)


def nplus(cell, x1, y1, x2, y2):
    box(cell, kit.ACTIV, x1, y1, x2, y2)


def right_bar(cell, reach, width=BAR):
    """N+ bar right of the tie whose far edge lies reach from the tie's right edge."""
    middle = (TIE[1] + TIE[3]) / 2
    far = TIE[2] + reach
    nplus(cell, far - width, middle - BAR_HEIGHT / 2, far, middle + BAR_HEIGHT / 2)


def left_bar(cell, reach, width=BAR):
    middle = (TIE[1] + TIE[3]) / 2
    far = TIE[0] - reach
    nplus(cell, far, middle - BAR_HEIGHT / 2, far + width, middle + BAR_HEIGHT / 2)


def save(drawing, path):
    drawing.write(str(path))
    return path


# cases

def threshold(path, reach):
    drawing, cell = layout()
    tie(cell)
    right_bar(cell, reach)
    return save(drawing, path)


def pair(path, left, right):
    """Two N+ bars, the left one drawn first."""
    drawing, cell = layout()
    tie(cell)
    left_bar(cell, left)
    right_bar(cell, right)
    return save(drawing, path)


def two_ties(path, left, right):
    """One N+ dot between two ties, left away from the first and right from the second."""
    drawing, cell = layout()
    tie(cell)
    x = TIE[2] + left
    tie(cell, x + DOT + right, TIE[1], x + DOT + right + 2.0, TIE[3])
    nplus(cell, x, 1.0 - DOT / 2, x + DOT, 1.0 + DOT / 2)
    return save(drawing, path)


def long_bar(path, near=5.0, far=30.0):
    drawing, cell = layout()
    tie(cell)
    right_bar(cell, far, width=far - near)
    return save(drawing, path)


def in_well(path, layer, reach=40.0):
    """A near N+ bar in the substrate and a far one inside the given well layer."""
    drawing, cell = layout()
    tie(cell)
    right_bar(cell, 10.0)
    left_bar(cell, reach)
    box(cell, layer, TIE[0] - reach - 2.0, TIE[1] - 2.0, TIE[0] - reach + 2.0, TIE[3] + 2.0)
    return save(drawing, path)


def uncontacted(path, reach=29.0):
    """An N+ bar far from the tie and next to p+ Activ without a contact."""
    drawing, cell = layout()
    tie(cell)
    far = TIE[2] + reach
    tie(cell, far - 3.0, TIE[1], far - 1.0, TIE[3], contact=False)
    right_bar(cell, reach)
    return save(drawing, path)


def no_tie(path):
    """The tie without its contact."""
    drawing, cell = layout()
    tie(cell, contact=False)
    right_bar(cell, 5.0)
    return save(drawing, path)


def bare(path):
    """N+ and no p+ Activ at all."""
    drawing, cell = layout()
    right_bar(cell, 5.0)
    return save(drawing, path)


def substrate_free(path):
    """Only the tie and N+ in an NWell: nothing for the rule to measure."""
    drawing, cell = layout()
    tie(cell)
    right_bar(cell, 5.0)
    box(cell, kit.NWELL, TIE[2] + 3.0, TIE[1] - 2.0, TIE[2] + 7.0, TIE[3] + 2.0)
    return save(drawing, path)


def diagonal(path, dx=12.0, dy=5.0):
    """N+ dot whose far corner lies dx, dy from the tie's top right corner (13 um)."""
    drawing, cell = layout()
    tie(cell, 10.0, 40.0, 12.0, 42.0)
    x, y = 12.0 + dx, 42.0 + dy
    nplus(cell, x - DOT, y - DOT, x, y)
    return save(drawing, path)


def angled(path, reach, degrees):
    """N+ dot whose near corner lies reach from the tie's top right corner, at an angle."""
    drawing, cell = layout()
    tie(cell)
    angle = math.radians(degrees)
    x = round(TIE[2] + reach * math.cos(angle), 3)
    y = round(TIE[3] + reach * math.sin(angle), 3)
    nplus(cell, x, y, x + DOT, y + DOT)
    return save(drawing, path)


def blocked(path):
    """The near N+ bar drawn with nSD.block, which makes it no N+."""
    drawing, cell = layout()
    tie(cell)
    right_bar(cell, 30.0)
    middle = (TIE[1] + TIE[3]) / 2
    box(cell, NSD_BLOCK, TIE[2] + 29.0, middle - 1.0, TIE[2] + 31.0, middle + 1.0)
    return save(drawing, path)


WELLS = {"NWell": kit.NWELL, "PWell.block": PWELL_BLOCK}
