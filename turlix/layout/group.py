"""Device groups of a block, each drawn about its own origin in its own tap ring.

A group's nets leave on Metal3 columns left of its ring (Metal5 for a MIM), which
the block's router carries down into the channel below the group.
"""

import dataclasses

import klayout.db as db

from turlix import devices
from turlix.layout import hbt_array, kit, mirror
from turlix.sizing.mirror import Slot

MOS_PCELLS = {"sg13_hv_nmos": ("nmosHV", "n"), "sg13_hv_pmos": ("pmosHV", "p")}

TRACK_SPREAD = 6.0      # one source and drain track pair for every 6 um of finger
BODY_STRAP = (0.11, 0.51)

TOP_VIA_SIZE = 0.42
TOP_VIA_SPACE = 0.42
TOP_VIA_IN_METAL5 = 0.1
TOP_VIA_IN_TOP_METAL1 = 0.42
CAP_COLUMN = 3.0
CAP_GAP = 3.0


@dataclasses.dataclass(frozen=True)
class Port:
    net: str
    level: int      # metal of the column, 3 or 5
    x1: float
    x2: float
    bottom: float

    def moved(self, dx, dy):
        return Port(self.net, self.level, self.x1 + dx, self.x2 + dx, self.bottom + dy)


@dataclasses.dataclass
class Block:
    name: str
    cell: object
    ports: list

    @property
    def box(self):
        return self.cell.dbbox()


def parameters(text):
    return dict(item.split("=", 1) for item in text.split())


def columns_left_of(cell, outer, nets, level=3):
    """One column a net left of the ring, as ports at the ring's bottom."""
    columns = mirror.draw_columns(cell, outer, nets, kit.METALS[level - 1])
    return [Port(net, level, x1, x2, outer[1]) for net, (x1, x2) in columns.items()]


def column_track(cell, port, y1, y2, end):
    """A Metal2 track from a column to x = end, with its Via2 on the column."""
    kit.box(cell, kit.METAL2, port.x1, y1, end, y2)
    mirror.via2(cell, (port.x1 + port.x2) / 2, y1, y2)


def body_strap(cell, port, outer):
    """Join the body column to the ring along the ring's bottom side."""
    y1, y2 = outer[1] + BODY_STRAP[0], outer[1] + BODY_STRAP[1]
    column_track(cell, port, y1, y2, outer[0] + mirror.RING_WIDTH)
    mirror.via1(cell, outer[0] + mirror.RING_WIDTH / 2, y1, y2)


def draw_mos(cell, group):
    layout = cell.layout()
    pcell_name, kind = MOS_PCELLS[group.model]
    params = parameters(group.params)
    fingers = int(params.get("ng", "1"))
    pcell = kit.pcell(layout, pcell_name, params)
    probe = mirror.Instance.read(layout, pcell, fingers)
    drain, gate, source, body = group.nets
    slot = Slot(group.name, None, drain, gate, source)

    instances, core = mirror.place_row(cell, pcell, probe, [False] * group.count, 0.0, kind)
    outer = mirror.ring_around(cell, core, kind)

    nets = [body] + [net for net in dict.fromkeys((source, drain, gate)) if net != body]
    ports = columns_left_of(cell, outer, nets)
    by_net = {port.net: port for port in ports}
    body_strap(cell, by_net[body], outer)

    # source and drain tracks over the fingers
    active = instances[0].active
    repeats = max(1, int(active.height() // TRACK_SPREAD))
    row_nets = list(dict.fromkeys((source, drain)))
    end = instances[-1].active.right
    for net, y1, y2 in mirror.track_layout(row_nets, active.bottom + 0.5, active.top - 0.5, repeats):
        column_track(cell, by_net[net], y1, y2, end)
        if net == body:
            mirror.via1(cell, outer[0] + mirror.RING_WIDTH / 2, y1, y2)
        for inst in instances:
            for strip, strip_net in inst.terminal_strips(slot):
                if strip_net == net:
                    mirror.via1(cell, strip.center().x, y1, y2)

    # gate track along the gate bars
    y1, y2 = active.top + mirror.GATE_METAL[0], active.top + mirror.GATE_METAL[1]
    column_track(cell, by_net[gate], y1, y2, instances[-1].gates[-1].right)
    for inst in instances:
        mirror.via1(cell, (inst.gates[0].left + inst.gates[-1].right) / 2, y1, y2)
    return ports


def metal1_ends(layout, pcell):
    boxes = [s.dbbox() for s in pcell.shapes(kit.layer(layout, kit.METAL1)).each() if not s.is_text()]
    if len(boxes) != 2:
        raise RuntimeError(f"{pcell.name}: expected 2 Metal1 contacts, found {len(boxes)}")
    return sorted(boxes, key=lambda box: box.bottom)


def single(cell, group, name):
    """The one PCell of a group, placed at the origin."""
    if group.count != 1:
        raise ValueError(f"{group.name}: a {name} group is drawn as one PCell")
    pcell = kit.pcell(cell.layout(), name, parameters(group.params))
    cell.insert(kit.instance(pcell, 0, 0))
    return pcell


def draw_resistor(cell, group):
    """A straight rhigh in a ptap ring; the first net at its top end, the second at its bottom."""
    layout = cell.layout()
    pcell = single(cell, group, "rhigh")
    top_net, bottom_net, body = group.nets
    outer = mirror.ring_around(cell, pcell.dbbox(), "n")
    ports = columns_left_of(cell, outer, list(dict.fromkeys((body, bottom_net, top_net))))
    by_net = {port.net: port for port in ports}
    body_strap(cell, by_net[body], outer)
    low, high = metal1_ends(layout, pcell)
    for end, net in ((low, bottom_net), (high, top_net)):
        y = end.center().y
        x = end.center().x
        column_track(cell, by_net[net], y - 0.2, y + 0.2, x + 0.2)
        mirror.via1(cell, x, y - 0.2, y + 0.2)
    return ports


def draw_diode_hbt(cell, group):
    """One npn13G2 unit in a ptap ring, collector and base on the first net, emitter on the third."""
    layout = cell.layout()
    collector, base, emitter, body = group.nets
    if group.count != 1 or collector != base:
        raise ValueError(f"{group.name}: only a single diode-connected HBT is drawn")
    count = int(parameters(group.params).get("Nx", "1"))
    unit = kit.pcell(layout, "npn13G2", {"Nx": count, "le": devices.HBT_LE, "we": devices.HBT_WE})
    cell.insert(kit.instance(unit, 0, 0))
    gap, width = hbt_array.RING_GAP, hbt_array.RING_WIDTH
    outer = (hbt_array.UNIT_LEFT - gap - width, hbt_array.UNIT_BOTTOM - gap - width,
             hbt_array.UNIT_RIGHT + gap + width, hbt_array.UNIT_TOP + gap + width)
    kit.tap_ring(cell, *outer, width, hbt_array.CONT_PITCH, hbt_array.PSD_OVER_ACTIV)
    low, high = outer[1] - 1.0, outer[3] + 1.0
    outer_ports = (outer[0], low - 1.5, outer[2], high + 0.5)
    ports = columns_left_of(cell, outer_ports, list(dict.fromkeys((body, emitter, collector))))
    by_net = {port.net: port for port in ports}
    body_strap(cell, by_net[body], outer)

    # Metal3 stubs out of the ring, then Metal4 to the columns
    stubs = (("C", high), ("E", low), ("B", low - 1.0))
    nets = {"C": collector, "B": base, "E": emitter}
    for terminal, y in stubs:
        dx, dy, bottom = hbt_array.TERMINALS[terminal]
        hbt_array.stack(cell, bottom, 3, dx, dy)
        half = hbt_array.STUB / 2
        kit.box(cell, kit.METAL3, dx - half, min(dy, y), dx + half, max(dy, y))
        hbt_array.stack(cell, 3, 4, dx, y)
        port = by_net[nets[terminal]]
        kit.box(cell, kit.METAL4, port.x1, y - 0.2, dx, y + 0.2)
        kit.via_stack(cell, 3, 4, port.x1, y - 0.2, port.x2, y + 0.2)
    return ports


def top_via_array(cell, x1, y1, x2, y2):
    pitch = TOP_VIA_SIZE + TOP_VIA_SPACE
    inner = TOP_VIA_IN_TOP_METAL1
    nx = int((x2 - x1 - 2 * inner - TOP_VIA_SIZE) // pitch) + 1
    ny = int((y2 - y1 - 2 * inner - TOP_VIA_SIZE) // pitch) + 1
    if nx < 1 or ny < 1:
        raise ValueError(f"no room for a TopVia1 in ({x1}, {y1}; {x2}, {y2})")
    for i in range(nx):
        for j in range(ny):
            x = x1 + inner + i * pitch
            y = y1 + inner + j * pitch
            kit.box(cell, kit.TOP_VIA1, x, y, x + TOP_VIA_SIZE, y + TOP_VIA_SIZE)


def draw_capacitor(cell, group):
    """A cmim; the top plate (first net) leaves on TopMetal1 to a Metal5 column on its left."""
    pcell = single(cell, group, "cmim")
    plate = pcell.dbbox()
    top_net, bottom_net = group.nets
    middle = plate.center().y

    # top plate out to the left, down to Metal5
    x2 = plate.left - CAP_GAP
    x1 = x2 - CAP_COLUMN
    kit.box(cell, kit.TOP_METAL1, x1, middle - 5, plate.left + 2.0, middle + 5)
    kit.box(cell, kit.METAL5, x1, plate.bottom - 1.0, x2, middle + 5)
    top_via_array(cell, x1, middle - 5, x2, middle + 5)

    # bottom plate straight down
    bottom_x = plate.left + 1.0
    kit.box(cell, kit.METAL5, bottom_x, plate.bottom - 1.0, bottom_x + CAP_COLUMN, plate.bottom + 1.0)
    return [Port(top_net, 5, x1, x2, plate.bottom - 1.0),
            Port(bottom_net, 5, bottom_x, bottom_x + CAP_COLUMN, plate.bottom - 1.0)]


DRAWERS = {
    "sg13_hv_nmos": draw_mos,
    "sg13_hv_pmos": draw_mos,
    "rhigh": draw_resistor,
    "npn13G2": draw_diode_hbt,
    "cap_cmim": draw_capacitor,
}


def draw(layout, group):
    cell = layout.create_cell(f"group_{group.name}")
    return Block(group.name, cell, DRAWERS[group.model](cell, group))


def draw_mirror(layout, name, plan, nets):
    """A signal mirror drawn flat; nets maps the cell's ports to the block's nets."""
    cell = layout.create_cell(f"mirror_{name}")
    outer, columns = mirror.draw_into(cell, plan, pins=False)
    ports = [Port(nets[port], 3, *columns[port], outer[1]) for port in nets]
    return Block(name, cell, ports)


def placed(block, dx, dy):
    """Ports of a block inserted at (dx, dy)."""
    return [port.moved(dx, dy) for port in block.ports]


def insert(top, block, dx, dy):
    top.insert(db.DCellInstArray(block.cell.cell_index(), db.DTrans(db.DVector(kit.snap(dx), kit.snap(dy)))))
