"""Layer numbers, rule values and drawing helpers for IHP SG13G2."""

import os

import klayout.db as db

KIT = "ihp-sg13g2"
TECHNOLOGY = "sg13g2"
LIBRARY = "SG13_dev"

# (layer, datatype)
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
NSD = (7, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
TRANS = (26, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
METAL3_PIN = (30, 2)
NWELL = (31, 0)
EMWIND = (33, 0)
SUBSTRATE = (40, 0)
THICKGATEOX = (44, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
METAL4_PIN = (50, 2)
VIA4 = (66, 0)
METAL5 = (67, 0)
METAL5_PIN = (67, 2)
TEXT = (63, 0)
TOP_VIA1 = (125, 0)
TOP_METAL1 = (126, 0)

METALS = [METAL1, METAL2, METAL3, METAL4, METAL5]
VIAS = [VIA1, VIA2, VIA3, VIA4]
PINS = {METAL1: METAL1_PIN, METAL2: METAL2_PIN, METAL3: METAL3_PIN,
        METAL4: METAL4_PIN, METAL5: METAL5_PIN}
# the text purpose of a metal: the kit's KLayout deck reads net names only here,
# Magic reads them here as labels that are not ports
TEXT_PURPOSE = 25

# rule values in um
GRID = 0.005
VIA_SIZE = 0.19
VIA_SPACE = 0.29          # V*.b1, safe for arrays as well
VIA_ENCLOSURE = 0.05      # endcap enclosure taken on every side
CONT_SIZE = 0.16
CONT_SPACE = 0.18
METAL_WIDTH = {METAL1: 0.16, METAL2: 0.20, METAL3: 0.20, METAL4: 0.20, METAL5: 0.20}
METAL_SPACE = {METAL1: 0.18, METAL2: 0.21, METAL3: 0.21, METAL4: 0.21, METAL5: 0.21}


def klayout_path():
    return os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), KIT, "libs.tech", "klayout")


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


def pcell(layout, name, params):
    cell = layout.create_cell(name, LIBRARY, params)
    if cell is None:
        raise RuntimeError(f"PCell {LIBRARY}.{name} not found; is KLAYOUT_PATH set to {klayout_path()}?")
    return cell


def layer(layout, spec):
    return layout.layer(spec[0], spec[1])


def snap(value):
    return round(value / GRID) * GRID


def box(cell, spec, x1, y1, x2, y2):
    layout = cell.layout()
    cell.shapes(layer(layout, spec)).insert(
        db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))


def via_array(cell, via, x1, y1, x2, y2):
    """Fill a rectangle with vias of one kind, keeping the endcap enclosure on every side."""
    inner = VIA_ENCLOSURE
    width = x2 - x1 - 2 * inner
    height = y2 - y1 - 2 * inner
    pitch = VIA_SIZE + VIA_SPACE
    nx = max(1, int((width - VIA_SIZE) // pitch) + 1)
    ny = max(1, int((height - VIA_SIZE) // pitch) + 1)
    if width < VIA_SIZE - 1e-9 or height < VIA_SIZE - 1e-9:
        raise ValueError(f"no room for a via in ({x1}, {y1}; {x2}, {y2})")
    x0 = (x1 + x2) / 2 - ((nx - 1) * pitch + VIA_SIZE) / 2
    y0 = (y1 + y2) / 2 - ((ny - 1) * pitch + VIA_SIZE) / 2
    for i in range(nx):
        for j in range(ny):
            x = x0 + i * pitch
            y = y0 + j * pitch
            box(cell, via, x, y, x + VIA_SIZE, y + VIA_SIZE)


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Connect metal `bottom` to metal `top` (indices 1 to 5) over one rectangle."""
    for level in range(bottom, top + 1):
        box(cell, METALS[level - 1], x1, y1, x2, y2)
    for level in range(bottom, top):
        via_array(cell, VIAS[level - 1], x1, y1, x2, y2)


def pin(cell, metal, name, x1, y1, x2, y2):
    """A labelled pin: drawing and pin shapes, the net name as text on the pin purpose,
    where Magic reads ports, and on the text purpose, where the kit's KLayout deck reads names."""
    box(cell, metal, x1, y1, x2, y2)
    box(cell, PINS[metal], x1, y1, x2, y2)
    layout = cell.layout()
    text = db.DText(name, db.DTrans(db.DVector(snap((x1 + x2) / 2), snap((y1 + y2) / 2))))
    cell.shapes(layer(layout, PINS[metal])).insert(text)
    cell.shapes(layer(layout, (metal[0], TEXT_PURPOSE))).insert(text)


def label(cell, metal, name, x, y):
    """A net name that is not a port, as text on a metal's text purpose."""
    text = db.DText(name, db.DTrans(db.DVector(snap(x), snap(y))))
    cell.shapes(layer(cell.layout(), (metal[0], TEXT_PURPOSE))).insert(text)


def instance(cell, x, y):
    return db.DCellInstArray(cell.cell_index(), db.DTrans(db.DVector(snap(x), snap(y))))


def steps(start, stop, pitch):
    """Centres on one pitch from start to stop, the run centred between them."""
    count = int((stop - start) // pitch) + 1
    span = (count - 1) * pitch
    first = (start + stop) / 2 - span / 2
    return [snap(first + index * pitch) for index in range(count)]


def tap_ring(cell, left, bottom, right, top, width, pitch, psd_over=None):
    """Closed tap ring of Activ under Metal1 with the given outer edges, contacted all round.

    With psd_over, pSD covers the ring by that much on both edges (a ptap);
    without it the Activ stays n+ (an ntap, which needs an NWell around it).
    """
    sides = [
        (left, bottom, right, bottom + width),
        (left, top - width, right, top),
        (left, bottom + width, left + width, top - width),
        (right - width, bottom + width, right, top - width),
    ]
    for x1, y1, x2, y2 in sides:
        box(cell, ACTIV, x1, y1, x2, y2)
        box(cell, METAL1, x1, y1, x2, y2)
    if psd_over is not None:
        over = psd_over
        box(cell, PSD, left - over, bottom - over, right + over, bottom + width + over)
        box(cell, PSD, left - over, top - width - over, right + over, top + over)
        box(cell, PSD, left - over, bottom - over, left + width + over, top + over)
        box(cell, PSD, right - width - over, bottom - over, right + over, top + over)

    # contacts on one pitch along each side, corners included once
    half = CONT_SIZE / 2
    centre = width / 2
    xs = steps(left + centre, right - centre, pitch)
    ys = steps(bottom + centre + pitch, top - centre - pitch, pitch)
    for x in xs:
        for y in (bottom + centre, top - centre):
            box(cell, CONT, x - half, y - half, x + half, y + half)
    for y in ys:
        for x in (left + centre, right - centre):
            box(cell, CONT, x - half, y - half, x + half, y + half)
