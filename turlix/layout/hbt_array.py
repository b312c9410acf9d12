import dataclasses
import math

from designs import muldiv
from turlix import devices, placement
from turlix.layout import kit

PITCH_X = 7.1
PITCH_Y = 7.1

# npn13G2 (Nx=1) pSD outline about its origin
UNIT_LEFT, UNIT_RIGHT = -3.35, 3.35
UNIT_BOTTOM, UNIT_TOP = -3.33, 3.78

# via stacks on the unit terminals, local coordinates
TERMINALS = {"C": (-0.6, 1.15, 1), "E": (0.0, 0.0, 2), "B": (0.6, -1.16, 1)}

# the PCell's p+ Activ ring, 0.5 um wide, carries no contact of its own; a tie on each
# side puts every collector's n+ within LU.b's 20 um of a contacted substrate tie,
# which the array ring alone leaves at 33 um in the centre
PCELL_RING_WIDTH = 0.5

# a Metal1 strap along each row joins the unit ties to the array ring; it runs below the
# PCell's base bar (-1.26 um), clear of every terminal stack
TIE_STRAP_Y = -2.0
TIE_STRAP = 0.3

STUB = 0.3
TRACK = 0.3
TRACK_PITCH = 0.545
STRAP = 0.4
STRAP_PITCH = 0.8
VIA_BOX = 0.29
PAD_LENGTH = 0.52

RING_GAP = 0.6
RING_WIDTH = 0.62
CONT_INSET = 0.23
CONT_PITCH = 0.34
PSD_OVER_ACTIV = 0.03
STRAP_GAP = 0.9

# an emitter strap carries its junction's whole current along the array, so it is drawn
# at most this many squares long, and its drop stays the same at every unit count
EMITTER_STRAP = 2.0
EMITTER_STRAP_SQUARES = 100


@dataclasses.dataclass(frozen=True)
class Tracks:
    nets: tuple         # bottom to top
    offsets: tuple      # centre of each track about the row's origin
    of_terminal: dict   # terminal net (B1, E2, C3, VSS) to its track
    straps: tuple       # strap order from the array outwards
    emitters: frozenset # tracks that carry emitter current
    trimmed: bool       # each track stops at its own straps


@dataclasses.dataclass(frozen=True)
class Straps:
    x: dict         # track net to (left x, right x)
    width: dict     # track net to strap width
    bottom: float
    ring: tuple


def track_nets(count):
    """Bottom to top: bases, ground, emitters, collectors, so each stub stays short."""
    nets = [f"B{index}" for index in range(1, count + 1)]
    nets.append("VSS")
    nets += [f"E{index}" for index in range(1, count + 1)]
    nets += [f"C{index}" for index in range(1, count + 1)]
    return nets


def strap_order(design):
    """Straps from the array outwards: bases on no emitter net, ground, each emitter
    with the bases on its net just outside it, then the collectors.

    A base strap outside its emitter strap meets their common bar where the bar
    carries no emitter current, so the base sees the emitter's foot potential.
    """
    junctions = design.junctions
    emitter_nets = [junction.emitter for junction in junctions]
    order = [f"B{index}" for index, junction in enumerate(junctions, start=1)
             if junction.base not in emitter_nets]
    order.append("VSS")
    for net in dict.fromkeys(emitter_nets):
        order += [f"E{index}" for index, junction in enumerate(junctions, start=1) if junction.emitter == net]
        order += [f"B{index}" for index, junction in enumerate(junctions, start=1) if junction.base == net]
    order += [f"C{index}" for index in range(1, len(junctions) + 1)]
    return order


def own_tracks(design):
    """One track for each junction terminal, evenly spaced, as the primitive array draws them."""
    nets = track_nets(len(design.junctions))
    offsets = tuple((index - (len(nets) - 1) / 2) * TRACK_PITCH for index in range(len(nets)))
    return Tracks(tuple(nets), offsets, {net: net for net in nets}, tuple(strap_order(design)),
                  frozenset(net for net in nets if net.startswith("E")), False)


# shared tracks, bottom to top, with the space above each; the wide spaces flank the loop
# nodes A and C, whose only neighbours are B and the two grounds
SHARED_ORDER = (("B", 0.725), ("A", 0.725), ("star", 0.725), ("C", 0.725), ("VSS", 0.3),
                ("KC", 0.3), ("YC", 0.3), ("ZC", 0.3), ("UC", 0.3))
SHARED_CENTRE = "star"


def shared_tracks(design):
    """One track for each block net a row, the muldiv form of the array.

    Terminals on the same net share a track, so a base and an emitter meet on it. The
    grounded emitters share the star's track. Returns the tracks and the block net of each.
    """
    of_terminal = {"VSS": "VSS"}
    emitters = set()
    for index, junction in enumerate(design.junctions, start=1):
        emitter = "star" if junction.emitter == "VSS" else junction.emitter
        of_terminal[f"C{index}"] = junction.collector
        of_terminal[f"B{index}"] = junction.base
        of_terminal[f"E{index}"] = emitter
        emitters.add(emitter)
    nets = tuple(net for net, _ in SHARED_ORDER)
    if set(nets) != set(of_terminal.values()):
        raise ValueError(f"shared tracks {sorted(nets)} differ from the array nets {sorted(set(of_terminal.values()))}")
    if sum(TRACK + space for _, space in SHARED_ORDER) > PITCH_Y + 1e-9:
        raise ValueError("the shared tracks do not fit in a row")
    centres = []
    y = 0.0
    for _, space in SHARED_ORDER:
        centres.append(y)
        y += TRACK + space
    shift = centres[nets.index(SHARED_CENTRE)]
    offsets = tuple(kit.snap(centre - shift) for centre in centres)

    # straps from the array outwards: bases only, ground, the emitters, then the collectors
    collectors = [of_terminal[f"C{index}"] for index in range(1, len(design.junctions) + 1)]
    straps = [net for net in nets if net not in emitters and net not in collectors and net != "VSS"]
    straps += ["VSS"] + [net for net in dict.fromkeys(of_terminal[f"E{index}"] for index in
                                                      range(1, len(design.junctions) + 1))]
    straps += collectors
    return Tracks(nets, offsets, of_terminal, tuple(straps), frozenset(emitters), True)


def strap_width(net, length, emitters=None):
    if not (net in emitters if emitters is not None else net.startswith("E")):
        return STRAP
    return max(EMITTER_STRAP, math.ceil(length / EMITTER_STRAP_SQUARES / (2 * kit.GRID)) * 2 * kit.GRID)


def unit_nets(site):
    if site.junction is None:
        return {"C": "VSS", "B": "VSS", "E": "VSS"}
    index = site.junction + 1
    return {"C": f"C{index}", "B": f"B{index}", "E": f"E{index}"}


def square(cell, spec, x, y, size):
    kit.box(cell, spec, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(cell, bottom, top, x, y):
    half = VIA_BOX / 2
    kit.via_stack(cell, bottom, top, x - half, y - half, x + half, y + half)

    # landing pads grown to the minimum metal area, Metal2 along x and Metal3 along y
    if bottom <= 2 <= top:
        kit.box(cell, kit.METAL2, x - PAD_LENGTH / 2, y - half, x + PAD_LENGTH / 2, y + half)
    if bottom <= 3 <= top:
        kit.box(cell, kit.METAL3, x - half, y - PAD_LENGTH / 2, x + half, y + PAD_LENGTH / 2)


def draw(layout, name):
    units = int(name.rsplit("_", 1)[1])
    design = muldiv.design(units)
    top = layout.create_cell(name)
    draw_into(top, design, placement.common_centroid(design))
    return top


def draw_into(top, design, plan, pins=True, tracks=None):
    """Draw the array with its lower-left unit at the origin of top.

    Returns the straps: their centres and widths by track net, with the straps'
    common bottom and the ring's outer box.
    """
    layout = top.layout()
    unit = kit.pcell(layout, "npn13G2", {"Nx": 1, "le": devices.HBT_LE, "we": devices.HBT_WE})
    tracks = tracks or own_tracks(design)
    nets = list(tracks.nets)
    offsets = list(tracks.offsets)

    # units and their stubs
    for site in plan.sites:
        x0 = site.column * PITCH_X
        y0 = site.row * PITCH_Y
        device = unit
        top.insert(kit.instance(device, x0, y0))
        for terminal, net in unit_nets(site).items():
            dx, dy, bottom = TERMINALS[terminal]
            x, y = x0 + dx, y0 + dy
            stack(top, bottom, 3, x, y)
            ty = y0 + offsets[nets.index(tracks.of_terminal[net])]
            kit.box(top, kit.METAL3, x - STUB / 2, min(y, ty) - VIA_BOX / 2,
                    x + STUB / 2, max(y, ty) + VIA_BOX / 2)
            stack(top, 3, 4, x, ty)

        # unit substrate ties on the middle of the ring's sides, under the row's tie strap
        ring = device.dbbox_per_layer(kit.layer(layout, kit.ACTIV))
        for dx in (ring.left + PCELL_RING_WIDTH / 2, ring.right - PCELL_RING_WIDTH / 2):
            square(top, kit.CONT, x0 + dx, y0 + TIE_STRAP_Y, kit.CONT_SIZE)

    # substrate ring
    array_left = UNIT_LEFT
    array_right = (plan.columns - 1) * PITCH_X + UNIT_RIGHT
    array_bottom = UNIT_BOTTOM
    array_top = (plan.rows - 1) * PITCH_Y + UNIT_TOP
    ring_left = array_left - RING_GAP - RING_WIDTH
    ring_right = array_right + RING_GAP + RING_WIDTH
    kit.tap_ring(top, ring_left, array_bottom - RING_GAP - RING_WIDTH,
                 ring_right, array_top + RING_GAP + RING_WIDTH, RING_WIDTH, CONT_PITCH, PSD_OVER_ACTIV)
    for row in range(plan.rows):
        y = row * PITCH_Y + TIE_STRAP_Y
        kit.box(top, kit.METAL1, ring_left, y - TIE_STRAP / 2, ring_right, y + TIE_STRAP / 2)

    # straps on both sides, fed symmetrically
    strap_bottom = offsets[0] - TRACK / 2
    strap_top = (plan.rows - 1) * PITCH_Y + offsets[-1] + TRACK / 2
    widths = {net: strap_width(net, strap_top - strap_bottom, tracks.emitters) for net in nets}
    left_x, right_x = {}, {}
    left_edge = ring_left - STRAP_GAP
    right_edge = ring_right + STRAP_GAP
    for net in tracks.straps:
        left_x[net] = kit.snap(left_edge - widths[net] / 2)
        right_x[net] = kit.snap(right_edge + widths[net] / 2)
        left_edge -= widths[net] + STRAP_PITCH - STRAP
        right_edge += widths[net] + STRAP_PITCH - STRAP
    track_left = left_edge + STRAP_PITCH - STRAP
    track_right = right_edge - STRAP_PITCH + STRAP
    for row in range(plan.rows):
        for index, net in enumerate(nets):
            y = row * PITCH_Y + offsets[index]
            half = widths[net] / 2
            if tracks.trimmed:
                kit.box(top, kit.METAL4, left_x[net] - half, y - TRACK / 2, right_x[net] + half, y + TRACK / 2)
            else:
                kit.box(top, kit.METAL4, track_left, y - TRACK / 2, track_right, y + TRACK / 2)
            for x in (left_x[net], right_x[net]):
                kit.via_stack(top, 4, 5, x - half, y - TRACK / 2, x + half, y + TRACK / 2)
            if net == "VSS":
                for x in (ring_left + RING_WIDTH / 2, ring_right - RING_WIDTH / 2):
                    stack(top, 1, 4, x, y)

    # a pin on both straps of a net, so that a user feeds the junction from both sides
    straps = {}
    for net in nets:
        half = widths[net] / 2
        for x in (left_x[net], right_x[net]):
            kit.box(top, kit.METAL5, x - half, strap_bottom, x + half, strap_top)
            if pins:
                kit.pin(top, kit.METAL5, net, x - half, strap_top - 1.0, x + half, strap_top)
        straps[net] = (left_x[net], right_x[net])
    ring = (ring_left, array_bottom - RING_GAP - RING_WIDTH, ring_right, array_top + RING_GAP + RING_WIDTH)
    return Straps(straps, widths, strap_bottom, ring)
