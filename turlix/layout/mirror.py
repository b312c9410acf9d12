"""Cascoded hv MOS mirror cells, mirror_p_1to1 and mirror_n_1to1.

Two rows of pmosHV or nmosHV PCells (ng=2: source, drain, source strips) sit
inside a tap ring: the mirror pair M1/M2 on top, the cascodes M3/M4 below, with
the input and output instances interleaved as the sizing plan says and a dummy
at each end of a row. Horizontal Metal2 tracks cross each row and pick up the
strips of their net; they run left, over the ring, to one Metal3 column a net,
and the columns of the ports carry the pins at their lower ends.
"""

import dataclasses

from turlix.sizing.mirror import cell_plan, mirror_rows
from turlix.layout import kit

INSTANCE_GAP = 0.6     # Activ to Activ between neighbour instances in a row
TRACK = 0.4            # Metal2 track width
PAD = 0.29             # Metal1 landing pad under a Via1, across a 0.16 um strip

# gate contact bar above each instance's fingers, from the top of its Activ
POLY_BAR = (0.15, 0.65)
CONT_ROW = (0.32, 0.48)
GATE_METAL = (0.2, 0.6)
GATE_CONT_PITCH = 0.36

CORE_MARGIN = 0.05     # thick oxide beyond the PCells' own and the gate bars
RING_CLEARANCE = 1.0   # device outlines to the tap ring's Activ
RING_WIDTH = 0.62
CONT_PITCH = 0.34
PSD_OVER_ACTIV = 0.03  # ptap ring
NWELL_OVER_TAP = 0.5   # ntap ring

COLUMN = 0.6           # Metal3 column width
COLUMN_PITCH = 1.2
COLUMN_GAP = 1.0       # ring's outer edge to the nearest column
PIN_LENGTH = 1.0


@dataclasses.dataclass(frozen=True)
class Instance:
    """The outline, Activ, Metal1 strips, gates and pSD of one PCell, where it is placed."""
    outline: object
    active: object
    strips: list
    gates: list
    psd: list

    @classmethod
    def read(cls, layout, pcell, fingers=2):
        """The PCell's shapes at its origin."""
        def shapes(spec):
            found = (s.dbbox() for s in pcell.shapes(kit.layer(layout, spec)).each() if not s.is_text())
            return sorted(found, key=lambda b: b.left)

        strips, gates = shapes(kit.METAL1), shapes(kit.GATPOLY)
        if len(strips) != fingers + 1 or len(gates) != fingers:
            raise RuntimeError(f"{pcell.name}: expected {fingers + 1} Metal1 strips and {fingers} gates "
                               f"(ng={fingers}), found {len(strips)} and {len(gates)}")
        active = max(shapes(kit.ACTIV), key=lambda b: b.area())
        return cls(pcell.dbbox(), active, strips, gates, shapes(kit.PSD))

    def moved(self, x, y):
        return Instance(self.outline.moved(x, y), self.active.moved(x, y),
                        [b.moved(x, y) for b in self.strips], [b.moved(x, y) for b in self.gates],
                        [b.moved(x, y) for b in self.psd])

    @property
    def top(self):
        return self.active.top

    def terminal_strips(self, slot):
        """(strip, net) pairs: sources and drains alternate from the left, source first."""
        nets = [slot.source if index % 2 == 0 else slot.drain for index in range(len(self.strips))]
        return list(zip(self.strips, nets))


def gate_bar(cell, inst, dummy):
    top = inst.top
    x1, x2 = inst.gates[0].left, inst.gates[-1].right
    kit.box(cell, kit.GATPOLY, x1, top + POLY_BAR[0], x2, top + POLY_BAR[1])
    count = int((x2 - x1 - 0.14 - kit.CONT_SIZE) // GATE_CONT_PITCH) + 1
    start = (x1 + x2) / 2 - ((count - 1) * GATE_CONT_PITCH + kit.CONT_SIZE) / 2
    for index in range(count):
        cx = start + index * GATE_CONT_PITCH
        kit.box(cell, kit.CONT, cx, top + CONT_ROW[0], cx + kit.CONT_SIZE, top + CONT_ROW[1])
    if dummy:
        # the dummy's gate bar runs over all three strips and joins them
        kit.box(cell, kit.METAL1, inst.active.left, top + GATE_METAL[0], inst.active.right, top + GATE_METAL[1])
        for strip in inst.strips:
            kit.box(cell, kit.METAL1, strip.left, strip.top - 0.1, strip.right, top + GATE_METAL[0] + 0.1)
    else:
        kit.box(cell, kit.METAL1, x1, top + GATE_METAL[0], x2, top + GATE_METAL[1])


def via1(cell, x, y1, y2):
    """Via1 on a strip or bar centred at x, within the track y1 to y2."""
    y = (y1 + y2) / 2
    kit.box(cell, kit.METAL1, x - PAD / 2, y1, x + PAD / 2, y2)
    kit.box(cell, kit.VIA1, x - kit.VIA_SIZE / 2, y - kit.VIA_SIZE / 2, x + kit.VIA_SIZE / 2, y + kit.VIA_SIZE / 2)


def via2(cell, x, y1, y2):
    y = (y1 + y2) / 2
    kit.box(cell, kit.VIA2, x - kit.VIA_SIZE / 2, y - kit.VIA_SIZE / 2, x + kit.VIA_SIZE / 2, y + kit.VIA_SIZE / 2)


def track_layout(nets, bottom, top, repeats):
    """Evenly spread Metal2 tracks over a row's Activ: (net, y1, y2), nets repeated in order."""
    order = list(nets) * repeats
    step = (top - bottom) / len(order)
    tracks = []
    for index, net in enumerate(order):
        y = kit.snap(bottom + step * (index + 0.5))
        tracks.append((net, y - TRACK / 2, y + TRACK / 2))
    return tracks


def tap_strip(cell, kind, left, bottom, right, top):
    """A tap across the ring from side to side, with one row of contacts."""
    kit.box(cell, kit.ACTIV, left, bottom, right, top)
    kit.box(cell, kit.METAL1, left, bottom, right, top)
    if kind == "n":
        grow = PSD_OVER_ACTIV
        kit.box(cell, kit.PSD, left, bottom - grow, right, top + grow)
    half = kit.CONT_SIZE / 2
    y = (bottom + top) / 2
    for x in kit.steps(left + CONT_PITCH, right - CONT_PITCH, CONT_PITCH):
        kit.box(cell, kit.CONT, x - half, y - half, x + half, y + half)


def place_row(cell, pcell, probe, dummies, floor, kind):
    """A row of PCell instances centred on x = 0, its core no lower than floor, one dummy flag an instance.

    Thick oxide covers the row and its gate bars, and pSD too in a PMOS row.
    Returns the placed instances and the core box.
    """
    pitch = probe.active.width() + INSTANCE_GAP
    total = len(dummies) * pitch - INSTANCE_GAP
    x0 = kit.snap(-total / 2 - probe.active.left)
    y0 = kit.snap(floor - probe.outline.bottom)
    instances = []
    core = None
    psd = None
    for index, dummy in enumerate(dummies):
        x = kit.snap(x0 + index * pitch)
        cell.insert(kit.instance(pcell, x, y0))
        inst = probe.moved(x, y0)
        instances.append(inst)
        gate_bar(cell, inst, dummy)
        bar = inst.outline.dup()
        bar.top = max(bar.top, inst.top + POLY_BAR[1] + CORE_MARGIN)
        core = bar if core is None else core + bar
        for box in inst.psd:
            psd = box if psd is None else psd + box
    kit.box(cell, kit.THICKGATEOX, core.left, core.bottom, core.right, core.top)
    if kind == "p":
        kit.box(cell, kit.PSD, psd.left, psd.bottom, psd.right, max(psd.top, core.top - CORE_MARGIN))
    return instances, core


def ring_around(cell, core, kind):
    """Tap ring at RING_CLEARANCE around a core box, and the well for a PMOS core; returns the outer box."""
    width = RING_WIDTH
    outer = (core.left - RING_CLEARANCE - width, core.bottom - RING_CLEARANCE - width,
             core.right + RING_CLEARANCE + width, core.top + RING_CLEARANCE + width)
    kit.tap_ring(cell, *outer, width, CONT_PITCH, PSD_OVER_ACTIV if kind == "n" else None)
    if kind == "p":
        grow = NWELL_OVER_TAP
        kit.box(cell, kit.NWELL, outer[0] - grow, outer[1] - grow, outer[2] + grow, outer[3] + grow)
    return outer


def draw_columns(cell, outer, nets, metal=kit.METAL3):
    """One column a net left of the ring, the first nearest it, from the ring's bottom to its top."""
    columns = {}
    for index, net in enumerate(nets):
        right = outer[0] - COLUMN_GAP - index * COLUMN_PITCH
        columns[net] = (right - COLUMN, right)
        kit.box(cell, metal, right - COLUMN, outer[1], right, outer[3])
    return columns


def draw(layout, name):
    top_cell = layout.create_cell(name)
    draw_into(top_cell, cell_plan(name))
    return top_cell


def draw_into(top_cell, plan, pins=True):
    """Draw the mirror about the origin of top_cell; returns the ring's outer box and the columns."""
    layout = top_cell.layout()
    rail = plan.rail
    rows = mirror_rows(plan)  # mirror pair first; it is drawn above the cascodes

    # place the rows, cascodes at the bottom, each centred on x = 0; between
    # them runs a tap strip, so that every source and drain lies within the
    # 20 um of LU.a and LU.b from a tap
    placed = []  # (slots, instances, core)
    floor = 0.0  # lowest y that the next row's core may reach
    for slots in reversed(rows):
        pcell = kit.pcell(layout, slots[0].device.pcell, slots[0].device.params())
        probe = Instance.read(layout, pcell)
        instances, core = place_row(top_cell, pcell, probe, [slot.role == "D" for slot in slots], floor, plan.kind)
        placed.append((slots, instances, core))
        floor = core.top + 2 * RING_CLEARANCE + RING_WIDTH
    placed.reverse()  # mirror pair first again

    # tap ring and strip, and the well for the PMOS
    cores = [core for _, _, core in placed]
    outer = ring_around(top_cell, cores[0] + cores[1], plan.kind)
    strip = cores[1].top + RING_CLEARANCE
    tap_strip(top_cell, plan.kind, outer[0] + RING_WIDTH, strip, outer[2] - RING_WIDTH, strip + RING_WIDTH)

    columns = draw_columns(top_cell, outer, [rail, "IN", "OUT", "VC", "D1", "D2"])
    bottom = outer[1]
    if pins:
        for net in (rail, "IN", "OUT", "VC"):
            x1, x2 = columns[net]
            kit.pin(top_cell, kit.METAL3, net, x1, bottom, x2, bottom + PIN_LENGTH)

    def track(net, y1, y2, start):
        x1, x2 = columns[net]
        kit.box(top_cell, kit.METAL2, x1, y1, start, y2)
        via2(top_cell, (x1 + x2) / 2, y1, y2)
        if net == rail:
            # the rail track lands on the ring's left side as it crosses it
            via1(top_cell, outer[0] + RING_WIDTH / 2, y1, y2)

    for (slots, instances, _), repeats in zip(placed, (2, 1)):
        row_nets = []
        for slot in slots:
            for net in (slot.source, slot.drain):
                if net not in row_nets:
                    row_nets.append(net)
        active_bottom = instances[0].active.bottom
        active_top = instances[0].active.top
        end = instances[-1].active.right
        for net, y1, y2 in track_layout(row_nets, active_bottom + 0.5, active_top - 0.5, repeats):
            track(net, y1, y2, end)
            for slot, inst in zip(slots, instances):
                for strip, strip_net in inst.terminal_strips(slot):
                    if strip_net == net:
                        via1(top_cell, strip.center().x, y1, y2)

        # the gate track runs along the gate bars of the instances
        gate_net = slots[1].gate
        y1, y2 = active_top + GATE_METAL[0], active_top + GATE_METAL[1]
        track(gate_net, y1, y2, instances[-2].gates[-1].right)
        for slot, inst in zip(slots, instances):
            if slot.role != "D":
                via1(top_cell, (inst.gates[0].left + inst.gates[-1].right) / 2, y1, y2)
    return outer, columns
