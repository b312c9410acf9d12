"""Layouts for the guard rule tests, drawn with klayout.db.

Run inside KLayout to draw the cases with real npn13G2 PCells into one folder:
klayout -zz -r tests/cases/guard_cases.py -rd out=FOLDER
"""

import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.abspath(os.path.join(os.path.dirname(__file__), "..", "..")))

from turlix.layout import kit  # noqa: E402
from turlix.rules.guard import NSD_BLOCK  # noqa: E402

PITCH = 7.1
RING_MARGIN = 1.0
RING_WIDTH = 1.0
PSD_OVERLAP = 0.2
PAD = (0.5, 0.7)
LONE_RING = 2.0
ALL = "CBE"

# synthetic unit: TRANS half size, collector and base bars about the emitter window
TRANS_HALF = 1.6
COLLECTOR = (-0.925, 0.95, 0.925, 1.35)
BASE = (-0.975, -1.36, 0.975, -0.96)

# tie stacks on the collector and base bars, where hbt_array lands them
STACKS = {"C": (-0.6, 1.15), "B": (0.6, -1.16)}
STACK = 0.29
PLATE = (1.0, 1.4)

SIDES = ("left", "right", "top", "bottom")


def site_position(column, row, pitch_x, pitch_y, shift, origin):
    dx, dy = shift.get((column, row), (0.0, 0.0))
    return origin[0] + column * pitch_x + dx, origin[1] + row * pitch_y + dy


def is_active(column, row, sites, active):
    low = (sites - active) // 2
    return low <= column < low + active and low <= row < low + active


def tie(cell, x, y, tied, emitter):
    """Raise the tied terminals, letters of "CBE", to one Metal5 plate over the unit.

    emitter is the box of the emitter's Metal2, relative to the unit.
    """
    if not tied:
        return
    if "E" in tied:
        x1, y1, x2, y2 = emitter
        kit.via_stack(cell, 2, 5, x + x1, y + y1, x + x2, y + y2)
    half = STACK / 2
    for terminal, (dx, dy) in STACKS.items():
        if terminal in tied:
            kit.via_stack(cell, 1, 5, x + dx - half, y + dy - half, x + dx + half, y + dy + half)
    kit.box(cell, kit.METAL5, x - PLATE[0], y - PLATE[1], x + PLATE[0], y + PLATE[1])


def draw_synthetic_unit(cell, x, y, tied):
    kit.box(cell, kit.EMWIND, x - 0.035, y - 0.45, x + 0.035, y + 0.45)
    kit.box(cell, kit.METAL2, x - PAD[0], y - PAD[1], x + PAD[0], y + PAD[1])
    kit.box(cell, kit.TRANS, x - TRANS_HALF, y - TRANS_HALF, x + TRANS_HALF, y + TRANS_HALF)

    # collector contact on Activ, base contact on nSD.block, each under a Metal1 bar
    for spec, (x1, y1, x2, y2) in ((kit.ACTIV, COLLECTOR), (NSD_BLOCK, BASE)):
        kit.box(cell, spec, x + x1, y + y1, x + x2, y + y2)
        kit.box(cell, kit.METAL1, x + x1, y + y1, x + x2, y + y2)
        kit.box(cell, kit.CONT, x + x1 + 0.1, y + y1 + 0.12, x + x2 - 0.1, y + y2 - 0.12)
    tie(cell, x, y, tied, (-PAD[0], -PAD[1], PAD[0], PAD[1]))


# contacts on the PCell's own p+ ring, where hbt_array ties it to ground
UNIT_TIE = (2.9, -1.09)


def draw_pcell_unit(cell, device, x, y, tied, unit_ties=False):
    cell.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))
    tie(cell, x, y, tied, (-0.9, -0.75, 0.9, 0.75))
    if unit_ties:
        dx, dy = UNIT_TIE
        for side in (-1, 1):
            cx, cy = x + side * dx, y + dy
            kit.box(cell, kit.CONT, cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
            kit.box(cell, kit.METAL1, cx - 0.145, cy - 0.26, cx + 0.145, cy + 0.26)


def ring_boxes(inner, width):
    """Four sides of a rectangular ring around the inner box (x1, y1, x2, y2)."""
    x1, y1, x2, y2 = inner
    return {
        "bottom": (x1 - width, y1 - width, x2 + width, y1),
        "top": (x1 - width, y2, x2 + width, y2 + width),
        "left": (x1 - width, y1, x1, y2),
        "right": (x2, y1, x2 + width, y2),
    }


def cut(side_box, side, start, width):
    """Split one side of the ring at `start` along it, leaving a gap of `width`."""
    x1, y1, x2, y2 = side_box
    if side in ("bottom", "top"):
        return [(x1, y1, start, y2), (start + width, y1, x2, y2)]
    return [(x1, y1, x2, start), (x1, start + width, x2, y2)]


def gap_start(side_box, side, gap, corner):
    x1, y1, x2, y2 = side_box
    if side in ("bottom", "top"):
        return x1 + RING_WIDTH if corner else (x1 + x2) / 2 - gap / 2
    return (y1 + y2) / 2 - gap / 2


def draw_ring(cell, inner, gap=None, bridge=None, psd_gap=None, contacts=True):
    """Ptap ring of Activ in pSD, contacted to Metal1, with a Metal1 to Metal5 stack on each side.

    gap is (side, width) or ("corner", width), which cuts the diffusion at the middle of
    that side or at the bottom-left corner; bridge, when given, refills the gap short by
    that many um; psd_gap is (side, width) and cuts pSD only.
    """
    sides = ring_boxes(inner, RING_WIDTH)
    for side, side_box in sides.items():
        pieces = [side_box]
        if gap is not None:
            where, width = gap
            corner = where == "corner"
            if side == where or (corner and side == "bottom"):
                start = gap_start(side_box, side, width, corner)
                pieces = cut(side_box, side, start, width)
                if bridge is not None:
                    if side in ("bottom", "top"):
                        pieces.append((start, side_box[1], start + width - bridge, side_box[3]))
                    else:
                        pieces.append((side_box[0], start, side_box[2], start + width - bridge))
        for piece in pieces:
            kit.box(cell, kit.ACTIV, *piece)
        kit.box(cell, kit.METAL1, *side_box)

    x1, y1, x2, y2 = inner
    hole = (x1 + PSD_OVERLAP, y1 + PSD_OVERLAP, x2 - PSD_OVERLAP, y2 - PSD_OVERLAP)
    for side, side_box in ring_boxes(hole, RING_WIDTH + 2 * PSD_OVERLAP).items():
        pieces = [side_box]
        if psd_gap is not None and side == psd_gap[0]:
            start = gap_start(side_box, side, psd_gap[1], False)
            pieces = cut(side_box, side, start, psd_gap[1])
        for piece in pieces:
            kit.box(cell, kit.PSD, *piece)

    if contacts:
        for side, (a, b, c, d) in sides.items():
            middle_x = (a + c) / 2
            middle_y = (b + d) / 2
            if side in ("bottom", "top"):
                positions = [(a + 0.5 + step * 1.0, middle_y) for step in range(int(c - a - 1.0) + 1)]
            else:
                positions = [(middle_x, b + 0.5 + step * 1.0) for step in range(int(d - b - 1.0) + 1)]
            for px, py in positions:
                kit.box(cell, kit.CONT, px - 0.08, py - 0.08, px + 0.08, py + 0.08)

    # via stacks at the quarter points, clear of the gaps
    for side, (a, b, c, d) in sides.items():
        if side in ("bottom", "top"):
            x = a + (c - a) / 4
            kit.via_stack(cell, 1, 5, x - 0.5, b, x + 0.5, d)
        else:
            y = b + (d - b) / 4
            kit.via_stack(cell, 1, 5, a, y - 0.5, c, y + 0.5)


def draw_array(cell, origin=(0.0, 0.0), sites=4, active=2, pitch_x=PITCH, pitch_y=PITCH,
               missing=(), shift=None, ties=None, columns=None, ring=True, gap=None, bridge=None,
               psd_gap=None, contacts=True, inner_ring=None, inner_first=False, device=None,
               unit_ties=False):
    """Draw a square array of `sites` x `sites` units, the centre `active` x `active` active.

    origin is the position of site (0, 0); missing is a list of (column, row) sites; ties
    maps a site to the terminals tied to the ring, letters of "CBE", in place of all three
    for a dummy and none for an active unit; shift maps a site to an offset in um; columns
    overrides the x positions of the columns; inner_ring is a site that gets its own small
    contacted ring, drawn before the outer ring when inner_first is set; unit_ties contacts
    each PCell unit's own p+ ring.
    """
    shift = shift or {}
    ties = ties or {}
    layout = cell.layout()

    positions = {}
    for row in range(sites):
        for column in range(sites):
            x, y = site_position(column, row, pitch_x, pitch_y, shift, origin)
            if columns is not None:
                x = origin[0] + columns[column] + shift.get((column, row), (0.0, 0.0))[0]
            positions[(column, row)] = (x, y)

    def small_ring():
        x, y = positions[inner_ring]
        half = LONE_RING
        draw_ring(cell, (x - half, y - half, x + half, y + half))

    if inner_ring is not None and inner_first:
        small_ring()

    for (column, row), (x, y) in positions.items():
        if (column, row) in missing:
            continue
        tied = ties.get((column, row), "" if is_active(column, row, sites, active) else ALL)
        if device is None:
            draw_synthetic_unit(cell, x, y, tied)
        else:
            draw_pcell_unit(cell, device, x, y, tied, unit_ties)

    # dummy tie frame on Metal5, out to the ring
    xs = [x for x, _ in positions.values()]
    ys = [y for _, y in positions.values()]
    half_x = pitch_x / 2
    half_y = pitch_y / 2
    inner = (min(xs) - half_x - RING_MARGIN, min(ys) - half_y - RING_MARGIN,
             max(xs) + half_x + RING_MARGIN, max(ys) + half_y + RING_MARGIN)
    low = (sites - active) // 2
    block = (positions[(low, low)][0] - half_x, positions[(low, low)][1] - half_y,
             positions[(low + active - 1, low + active - 1)][0] + half_x,
             positions[(low + active - 1, low + active - 1)][1] + half_y)
    frame = db.Region(db.DBox(inner[0] - RING_WIDTH, inner[1] - RING_WIDTH,
                              inner[2] + RING_WIDTH, inner[3] + RING_WIDTH).to_itype(layout.dbu))

    # the frame covers the active units too when one of them is tied
    grounded = any(tied and is_active(column, row, sites, active)
                   for (column, row), tied in ties.items())
    if active and not grounded:
        frame -= db.Region(db.DBox(*block).to_itype(layout.dbu))
    cell.shapes(kit.layer(layout, kit.METAL5)).insert(frame)

    if ring:
        draw_ring(cell, inner, gap=gap, bridge=bridge, psd_gap=psd_gap, contacts=contacts)
    if inner_ring is not None and not inner_first:
        small_ring()
    return inner


def draw_lone(cell, x, y, tied=ALL, device=None, half=LONE_RING):
    """One HBT in its own small ptap ring, like the replica diode of muldiv.

    The tied terminals, letters of "CBE", are strapped on Metal5 to the bottom side of
    its ring (VSS).
    """
    if device is None:
        draw_synthetic_unit(cell, x, y, tied)
    else:
        draw_pcell_unit(cell, device, x, y, tied)
    draw_ring(cell, (x - half, y - half, x + half, y + half))
    if tied:
        kit.box(cell, kit.METAL5, x - 0.5, y - half - RING_WIDTH, x + 0.5, y)
        kit.via_stack(cell, 1, 5, x - 0.5, y - half - RING_WIDTH, x + 0.5, y - half)


def write(layout, cell, path, device=None, flatten=False):
    if flatten:
        cell.flatten(True)
    if device is not None:
        # keep only the case and its PCell variants in the file
        options = db.SaveLayoutOptions()
        options.add_cell(cell.cell_index())
        layout.write(path, options)
    else:
        layout.write(path)
    return path


def array(path, lone=(), flatten=False, device=None, name="guard_case", **options):
    """Write one array (options as for draw_array) and lone HBTs, given as (x, y, tied)."""
    layout = db.Layout() if device is None else device.layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    draw_array(cell, device=device, **options)
    # a PCell unit needs the array's clearance inside its ring
    half = LONE_RING if device is None else PITCH / 2 + RING_MARGIN
    for x, y, tied in lone:
        draw_lone(cell, x, y, tied, device=device, half=half)
    return write(layout, cell, path, device, flatten)


def block(path, arrays, lone=(), shared_ring=False, name="guard_block"):
    """Write several synthetic arrays, each a dict of draw_array options, into one flat cell.

    With shared_ring the arrays get no rings of their own but one ring around them all,
    with a Metal5 plate over it for the dummy ties.
    """
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    inners = [draw_array(cell, **dict(options, ring=not shared_ring)) for options in arrays]
    if shared_ring:
        inner = (min(box[0] for box in inners), min(box[1] for box in inners),
                 max(box[2] for box in inners), max(box[3] for box in inners))
        kit.box(cell, kit.METAL5, inner[0] - RING_WIDTH, inner[1] - RING_WIDTH,
                inner[2] + RING_WIDTH, inner[3] + RING_WIDTH)
        draw_ring(cell, inner)
    for x, y, tied in lone:
        draw_lone(cell, x, y, tied)
    return write(layout, cell, path)


def garbled(path):
    with open(path, "wb") as stream:
        stream.write(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    return path


PCELL_CASES = {
    "closed": {},
    "flat": {"flatten": True},
    "open": {"gap": ("right", 0.5)},
    "open_unit_ties": {"gap": ("right", 0.5), "unit_ties": True},
    "closed_unit_ties": {"unit_ties": True},
    "untied": {"ties": {(0, 1): ""}},
    "emitter": {"ties": {(0, 1): "E"}},
    "half": {"ties": {(0, 1): "BE"}},
    "grounded": {"ties": {(1, 1): "E"}},
    "missing": {"missing": [(2, 2)]},
    "lone": {"lone": [(40.0, 3.0, ALL)]},
}


def pcell_arrays(folder):
    """Write each of PCELL_CASES as a 3 x 3 array of real npn13G2 units, centre active."""
    os.makedirs(folder, exist_ok=True)
    for case, options in PCELL_CASES.items():
        layout = kit.new_layout()
        device = kit.pcell(layout, "npn13G2", {"Nx": 1, "le": "0.9u", "we": "0.07u"})
        array(os.path.join(folder, f"{case}.gds"), sites=3, active=1, device=device,
              name=f"hbt_array_{case}", **options)


if __name__ == "__main__" and "out" in globals():
    pcell_arrays(globals()["out"])
