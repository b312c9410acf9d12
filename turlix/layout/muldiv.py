"""The muldiv block, laid out flat in its top cell.

Groups are placed on shelves in two columns, the loop array alone on the left and
the other groups on the right. Below each shelf runs a channel of Metal4 buses,
one a net of that shelf, and the groups' Metal3 and Metal5 columns drop into it.
Nets that two channels share, and the ports, run on Metal5 trunks between the
columns, which carry the pins at their top ends.
"""

import dataclasses

from designs import muldiv as loop
from turlix import netlist
from turlix.layout import group as groups
from turlix.layout import hbt_array, kit
from turlix.sizing.mirror import cell_plan
from turlix.sizing.muldiv import SIGNAL_MIRRORS, UNITS, muldiv_groups

PORTS = ("VDD", "VSS", "IX", "IY", "IU", "IZ")

# the nets that benches probe, labelled on their buses
PROBED = ("A", "B", "C", "K", "Y", "U", "KC", "YC", "ZC", "UC", "RD")

# left and right of the trunks, shelves from the top down; the right column's last
# channel runs just above the left one's, so the cascodes, followers and sinks of the
# loop nets sit level with the foot of the array
COLUMNS = (
    (("array",),),
    (("CK1", "CK2", "CK3", "CK4", "CK5", "CY1"),
     ("CU1", "CU2", "CU3", "CU4", "CU5"),
     ("MX", "MY", "RZK", "RZY", "RZU"),
     ("MU", "MZ"),
     ("PB", "PR", "PG", "VCM", "VCC"),
     ("C1", "C2", "C3", "C4", "FA", "FB", "DG"),
     ("NB", "SB", "SV", "SA", "FC", "SC", "DR", "QR")),
)
SHELVES = tuple(shelf for column in COLUMNS for shelf in column)

GROUP_GAP = 3.0
SHELF_GAP = 3.0
BUS_SPACE = 0.6
BUS_WIDTH = 0.6
RAIL_WIDTH = 2.0
TRUNK_WIDTH = 1.0
RAIL_TRUNK_WIDTH = 3.0
TRUNK_SPACE = 1.0
PIN_LENGTH = 2.0

# feed bars of the array, below its straps
BAR_WIDTH = 0.8
STAR_WIDTH = 2.0
BAR_SPACE = 0.8
DROP_WIDTH = 0.8
DROP_PITCH = 1.6


def rail(net):
    return net in ("VDD", "VSS")


def array_block(layout, design, plan):
    """The loop array with its straps joined on bars below it.

    Every array net is fed from its bar at points symmetric about the array's
    centre. The emitters of the grounded junctions meet on one wide bar, the
    star, whose single drop at the centre is their only path to VSS.
    """
    cell = layout.create_cell("array")
    tracks = hbt_array.shared_tracks(design)
    straps = hbt_array.draw_into(cell, design, plan, pins=False, tracks=tracks)

    # each track is named by its block net; grounded emitters form the star
    order = ["star"] + [net for net in tracks.nets if net != "star"]

    centre = (straps.ring[0] + straps.ring[2]) / 2
    y = straps.bottom - 1.5
    bars = {}
    for net in order:
        width = STAR_WIDTH if net == "star" else BAR_WIDTH
        bars[net] = (y - width, y)
        y -= width + BAR_SPACE
    bottom = y - 1.0

    left = min(pair[0] - straps.width[net] / 2 for net, pair in straps.x.items())
    right = max(pair[1] + straps.width[net] / 2 for net, pair in straps.x.items())
    for net, (y1, y2) in bars.items():
        kit.box(cell, kit.METAL4, left, y1, right, y2)

    # a base meets its emitter on their shared track, so each strap has a foot of its own
    for side in (0, 1):
        for net, pair in straps.x.items():
            x1, x2 = pair[side] - straps.width[net] / 2, pair[side] + straps.width[net] / 2
            y1, y2 = bars[net]
            kit.box(cell, kit.METAL5, x1, y1, x2, straps.bottom)
            kit.via_stack(cell, 4, 5, x1, y1, x2, y2)

    # drops to the channel, symmetric about the centre
    ports = []
    half = DROP_WIDTH / 2
    for index, net in enumerate(order):
        y1, y2 = bars[net]
        offsets = [0.0] if net == "star" else [-index * DROP_PITCH, index * DROP_PITCH]
        for offset in offsets:
            x = centre + offset
            kit.box(cell, kit.METAL5, x - half, bottom, x + half, y2)
            kit.via_stack(cell, 4, 5, x - half, y1, x + half, y2)
            ports.append(groups.Port("VSS" if net == "star" else net, 5, x - half, x + half, bottom))
    return groups.Block("array", cell, ports)


def blocks(layout, design, plan):
    found = {"array": array_block(layout, design, plan)}
    mirror_plan = cell_plan("mirror_p_1to1")
    for role, pin, out, _ in SIGNAL_MIRRORS:
        nets = {"VDD": "VDD", "IN": pin, "OUT": out, "VC": "VC"}
        found[role] = groups.draw_mirror(layout, role, mirror_plan, nets)
    for group in muldiv_groups():
        found[group.name] = groups.draw(layout, group)
    placed = {name for shelf in SHELVES for name in shelf}
    if placed != set(found):
        raise ValueError(f"shelves and groups differ: {sorted(placed ^ set(found))}")
    return found


@dataclasses.dataclass
class Channel:
    top: float
    buses: dict     # net to (y1, y2)

    @property
    def bottom(self):
        return min(y1 for y1, _ in self.buses.values()) - BUS_SPACE


def channel_below(top, nets):
    buses = {}
    y = top - BUS_SPACE
    for net in nets:
        width = RAIL_WIDTH if rail(net) else BUS_WIDTH
        buses[net] = (y - width, y)
        y -= width + BUS_SPACE
    return Channel(top, buses)


def via_between(cell, lower, upper, x1, y1, x2, y2):
    kit.via_stack(cell, min(lower, upper), max(lower, upper), x1, y1, x2, y2)


def floorplan_table(rows, top):
    box = top.dbbox()
    lines = [f"{top.name} floorplan, written by turlix.layout.muldiv", "",
             f"Block outline {box.width():.1f} x {box.height():.1f} um ({box.width() * box.height():.0f} um2).", "",
             "| shelf | group | x (um) | y (um) | width (um) | height (um) |",
             "|---|---|---|---|---|---|"]
    for shelf, member, placed in rows:
        lines.append(f"| {shelf} | {member} | {placed.left:.3f} | {placed.bottom:.3f} | "
                     f"{placed.width():.3f} | {placed.height():.3f} |")
    return "\n".join(lines) + "\n"


@dataclasses.dataclass
class Shelf:
    members: list   # (name, dx, dy) of each group, in column coordinates
    channel: Channel


def stack_column(found, shelves):
    """Shelves from y = 0 down, each above its channel, every shelf from x = 0."""
    stacked = []
    y = 0.0
    for shelf in shelves:
        height = max(found[name].box.height() for name in shelf)
        base = y - height
        x = 0.0
        members = []
        nets = set()
        for name in shelf:
            block = found[name]
            members.append((name, x - block.box.left, base - block.box.bottom))
            nets.update(port.net for port in block.ports)
            x += block.box.width() + GROUP_GAP
        channel = channel_below(base - SHELF_GAP, sorted(nets, key=str))
        stacked.append(Shelf(members, channel))
        y = channel.bottom - SHELF_GAP
    return stacked


def draw(layout, name, units=UNITS):
    """Draw the block; returns the top cell and its floorplan as a Markdown table."""
    design = loop.design(units)
    found = blocks(layout, design, netlist.muldiv_placement(name)(design))
    top = layout.create_cell(name)
    left, right = (stack_column(found, shelves) for shelves in COLUMNS)

    # trunks for the ports and for nets that several channels share
    uses = {}
    for index, shelf in enumerate(left + right):
        for net in shelf.channel.buses:
            uses.setdefault(net, []).append(index)
    trunk_nets = [net for net in sorted(uses) if net in PORTS or len(uses[net]) > 1]
    trunks = {}
    x = -GROUP_GAP
    for net in trunk_nets:
        width = RAIL_TRUNK_WIDTH if rail(net) else TRUNK_WIDTH
        trunks[net] = (x - width, x)
        x -= width + TRUNK_SPACE

    # the left column ends a gap short of the trunks; buses of both columns reach into
    # the trunks' span, so no two channels of different columns may share a height
    left_width = max(dx + found[member].box.right for shelf in left for member, dx, _ in shelf.members)
    left_dx = x + TRUNK_SPACE - GROUP_GAP - left_width
    right_dy = left[-1].channel.top + SHELF_GAP - right[-1].channel.bottom
    for one in left:
        for other in right:
            if one.channel.bottom < other.channel.top + right_dy and other.channel.bottom + right_dy < one.channel.top:
                raise ValueError("a channel of the left column runs level with one of the right column")
    layout_top = max(0.0, right_dy) + GROUP_GAP + PIN_LENGTH
    rows = []
    ports = []          # (shelf index, port)
    channels = []
    for index, (shelf, dx, dy) in enumerate([(shelf, left_dx, 0.0) for shelf in left]
                                            + [(shelf, 0.0, right_dy) for shelf in right]):
        for member, x0, y0 in shelf.members:
            block = found[member]
            groups.insert(top, block, x0 + dx, y0 + dy)
            rows.append((index + 1, member, block.box.moved(x0 + dx, y0 + dy)))
            ports += [(index, port) for port in groups.placed(block, x0 + dx, y0 + dy)]
        channels.append(Channel(shelf.channel.top + dy,
                                {net: (y1 + dy, y2 + dy) for net, (y1, y2) in shelf.channel.buses.items()}))
    top.flatten(1, True)

    # buses, over the ports of their shelf and on to their trunk
    spans = {}
    for index, port in ports:
        low, high = spans.get((index, port.net), (port.x1, port.x2))
        spans[(index, port.net)] = (min(low, port.x1), max(high, port.x2))
    for index, channel in enumerate(channels):
        for net, (y1, y2) in channel.buses.items():
            low, high = spans[(index, net)]
            if net in trunks:
                x1, x2 = trunks[net]
                low, high = min(low, x1), max(high, x2)
                via_between(top, 4, 5, x1, y1, x2, y2)
            kit.box(top, kit.METAL4, low, y1, high, y2)
            if net in PROBED:
                kit.label(top, kit.METAL4, net, (low + high) / 2, (y1 + y2) / 2)

    # columns down to their buses
    for index, port in ports:
        y1, y2 = channels[index].buses[port.net]
        kit.box(top, kit.METALS[port.level - 1], port.x1, y1, port.x2, port.bottom)
        via_between(top, 4, port.level, port.x1, y1, port.x2, y2)

    # trunks, with the pins at their tops
    for net, (x1, x2) in trunks.items():
        lowest = min(channels[index].buses[net][0] for index in uses[net])
        highest = layout_top if net in PORTS else max(channels[index].buses[net][1] for index in uses[net])
        kit.box(top, kit.METAL5, x1, lowest, x2, highest)
        if net in PORTS:
            kit.pin(top, kit.METAL5, net, x1, layout_top - PIN_LENGTH, x2, layout_top)
    return top, floorplan_table(rows, top)
