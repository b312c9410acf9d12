"""Emitter and base return resistance of every loop unit, measured on the GDS with
KLayout's resistance extractor, and the Iz error that the drops cause at full scale."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys

import klayout.db as db
import klayout.pex as pex
import numpy as np
from scipy.sparse import csc_matrix
from scipy.sparse.linalg import splu

from turlix import devices, kit_figures, netlist
from turlix.bench.dc import FULL_SCALE, GRID, UNIT
from turlix.layout import kit
from turlix.rules.gds import LayoutError, flat, read
from turlix.rules.guard import NSD_BLOCK
from turlix.sizing.muldiv import RETURN_ERROR_SHARE, TRANSFER_LIMIT

# collector current of each junction at full scale, Ix = Iy = 20 uA and Iu = 10 uA
FULL_SCALE_CURRENTS = {"Q1": max(GRID), "Q2": max(GRID), "Q3": FULL_SCALE, "Q4": UNIT}

# npn13G2 read a current gain of 722 at 3.7 uA in a dc sweep of one unit (tt, 27 C,
# tests/cases/returns/unit_gain.spice); 200 leaves room for the cold and slow corners
CURRENT_GAIN = 200

TEMPERATURE = 27
MAGIC_TECH = "ihp-sg13g2/libs.tech/magic/ihp-sg13g2-extract.tech"

# the kit's resistance variants: typical, and the high-end corner that the verdict takes
VARIANTS = {"typical": "(),(lvs)", "high": "(hrhc),(hrlc)"}

# unit terminals solved together for their own resistances
OWN_BLOCK = 256

# reference ports are the net's metal within this distance of the frame's edge
EDGE_STRIP = 0.05


class ReturnsError(LayoutError):
    pass


@dataclasses.dataclass(frozen=True)
class Resistances:
    sheet: tuple   # ohm/square, Metal1 to Metal5
    via: tuple     # ohm a via, Via1 to Via4


def read_resistances(path=None):
    """Sheet and via resistances of each variant in the kit's Magic extraction file."""
    if path is None:
        path = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / MAGIC_TECH
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReturnsError(f"the kit's resistance table is missing: {path}")
    blocks = {}
    current = None
    for line in path.read_text().splitlines():
        text = line.split("#", 1)[0].strip()
        if text.startswith("variants"):
            current = text.split(None, 1)[1].replace(" ", "") if " " in text else ""
            blocks.setdefault(current, {"resist": {}, "contact": {}})
            continue
        if current is None:
            continue
        metal = re.fullmatch(r"resist\s+\(allm(\d)\)/metal\d\s+(\d+)(\s+\S+)?", text)
        via = re.fullmatch(r"contact\s+via(\d)\s+(\d+)", text)
        if metal:
            blocks[current]["resist"][int(metal.group(1))] = int(metal.group(2)) / 1000
        elif via:
            blocks[current]["contact"][int(via.group(1))] = int(via.group(2)) / 1000
    found = {}
    for name, key in VARIANTS.items():
        block = blocks.get(key)
        if block is None:
            raise ReturnsError(f"{path} has no 'variants {key}' section")
        missing = ([f"Metal{level}" for level in range(1, 6) if level not in block["resist"]]
                   + [f"Via{level}" for level in range(1, 5) if level not in block["contact"]])
        if missing:
            raise ReturnsError(f"{path}, variants {key}: no value for {', '.join(missing)}")
        found[name] = Resistances(tuple(block["resist"][level] for level in range(1, 6)),
                                  tuple(block["contact"][level] for level in range(1, 5)))
    return found


def technology(values):
    """Conductors on even IDs (Metal1 at 0), vias on the odd IDs between them."""
    tech = pex.RExtractorTech()
    for level, sheet in enumerate(values.sheet):
        conductor = pex.RExtractorTechConductor()
        conductor.layer = 2 * level
        conductor.resistance = sheet
        tech.add_conductor(conductor)
    for level, resistance in enumerate(values.via):
        via = pex.RExtractorTechVia()
        via.cut_layer = 2 * level + 1
        via.bottom_conductor = 2 * level
        via.top_conductor = 2 * level + 2
        # the extractor takes an area resistance and divides it by each via's area
        via.resistance = resistance * kit.VIA_SIZE ** 2
        tech.add_via(via)
    return tech


# nets

@dataclasses.dataclass
class Connectivity:
    l2n: db.LayoutToNetlist
    layers: list   # Metal1, Via1, Metal2, ... Metal5, by extractor ID
    circuit: db.Circuit

    def net_at(self, point):
        return self.l2n.probe_net(self.layers[0], point)

    def geometry(self, net, frame=None):
        shapes = {}
        for index, layer in enumerate(self.layers):
            region = self.l2n.shapes_of_net(net, layer, True)
            if frame is not None:
                region = region & frame
            shapes[index] = region.merged()
        return shapes


def connect(layout, cell):
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, cell, []))
    layers = []
    for level, metal in enumerate(kit.METALS):
        layers.append(l2n.make_layer(layout.layer(*metal), f"metal{level + 1}"))
        if level < len(kit.VIAS):
            layers.append(l2n.make_layer(layout.layer(*kit.VIAS[level]), f"via{level + 1}"))
    for index, layer in enumerate(layers):
        l2n.connect(layer)
        if index + 1 < len(layers):
            l2n.connect(layer, layers[index + 1])
    for level, metal in enumerate(kit.METALS):
        for purpose in (kit.PINS[metal][1], kit.TEXT_PURPOSE):
            text = l2n.make_text_layer(layout.layer(metal[0], purpose), f"text{level + 1}.{purpose}")
            l2n.connect(layers[2 * level], text)
    l2n.extract_netlist()
    return Connectivity(l2n, layers, l2n.netlist().circuit_by_name(cell.name))


# units

@dataclasses.dataclass(eq=False)
class Unit:
    x: float
    y: float
    emitter: db.Polygon
    bases: list
    emitter_net: str = ""
    base_net: str = ""
    junction: str = ""


def find_units(layout, cell):
    """Every npn13G2 unit: its emitter window and its base contacts, as guard tells them apart."""
    windows = flat(layout, cell, kit.EMWIND)
    trans = flat(layout, cell, kit.TRANS).interacting(windows)
    cont = flat(layout, cell, kit.CONT)
    bases = cont.inside(trans).overlapping(flat(layout, cell, NSD_BLOCK)).not_overlapping(
        flat(layout, cell, kit.ACTIV))
    units = []
    dbu = layout.dbu
    for area in trans.each():
        around = db.Region(area)
        inside = [polygon for polygon in windows.each() if not (db.Region(polygon) & around).is_empty()]
        if len(inside) != 1:
            centre = area.bbox().center()
            raise ReturnsError(f"TRANS area at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um holds "
                               f"{len(inside)} emitter windows; a unit has one")
        window = inside[0]
        centre = window.bbox().center()
        contacts = list(bases.interacting(around).each())
        if not contacts:
            raise ReturnsError(f"unit at ({centre.x * dbu:.3f}, {centre.y * dbu:.3f}) um has no base contact")
        units.append(Unit(centre.x * dbu, centre.y * dbu, window, contacts))
    return units


def name_units(units, connectivity, junction_nets, outside, dbu):
    """Each unit's emitter and base nets, and its junction where the nets are a junction's.

    A unit on the nets of no junction must be a dummy, with base and emitter on one net,
    or an HBT outside the loop (outside holds their (collector, base, emitter) nets).
    """
    by_nets = {(base, emitter): name for name, (_, base, emitter) in junction_nets.items()}
    others = {(base, emitter) for _, base, emitter in outside}
    for unit in units:
        emitter = connectivity.net_at(db.DPoint(unit.x, unit.y))
        base_centre = unit.bases[0].bbox().center()
        base = connectivity.net_at(db.DPoint(base_centre.x * dbu, base_centre.y * dbu))
        if emitter is None or base is None:
            side = "emitter" if emitter is None else "base"
            raise ReturnsError(f"unit at ({unit.x:.3f}, {unit.y:.3f}) um: no Metal1 on its {side}")
        unit.emitter_net = emitter.expanded_name()
        unit.base_net = base.expanded_name()
        unit.junction = by_nets.get((unit.base_net, unit.emitter_net), "")
        if not unit.junction and unit.base_net != unit.emitter_net and (unit.base_net, unit.emitter_net) not in others:
            raise ReturnsError(f"unit at ({unit.x:.3f}, {unit.y:.3f}) um on base {unit.base_net}, emitter "
                               f"{unit.emitter_net} belongs to no junction")


# reference ports

def pin_ports(layout, cell, connectivity, net):
    """Pin shapes of the net in the cell itself, on every metal: the places where the net
    leaves the cell. The PCells' own pin shapes are not the cell's."""
    ports = {}
    for level, metal in enumerate(kit.METALS):
        index = layout.find_layer(*kit.PINS[metal])
        if index is None:
            continue
        pins = db.Region(cell.shapes(index)).merged() & connectivity.geometry(net)[2 * level]
        if not pins.is_empty():
            ports[2 * level] = list(pins.each())
    return ports


def group_box(floorplan, name):
    """A group's placed box, in um, from the floorplan that the block's generator writes."""
    path = pathlib.Path(floorplan)
    if not path.is_file():
        raise ReturnsError(f"no floorplan {path}")
    found = []
    for line in path.read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[1] == name:
            try:
                x, y, width, height = (float(value) for value in cells[2:])
            except ValueError:
                raise ReturnsError(f"{path}: the row of {name} can't be read: {line.strip()}") from None
            found.append(db.DBox(x, y, x + width, y + height))
    if len(found) != 1:
        raise ReturnsError(f"{path} has {len(found)} rows of group {name}; the frame needs exactly one")
    return found[0]


def edge_ports(shapes, outside, frame, strip):
    """The net's metal in a strip just inside the frame where the same metal goes on
    outside it: where the net crosses the frame's edge. Metal that merely ends on the
    edge, as the array's tracks do on its box, is no port."""
    band = db.Region(frame) - db.Region(frame.enlarged(-strip, -strip))
    beyond = db.Region(frame.enlarged(strip, strip)) - db.Region(frame)
    ports = {}
    for layer in range(0, len(shapes), 2):
        leaving = outside[layer] & beyond
        pieces = []
        for polygon in (shapes[layer] & band).each():
            if (db.Region(polygon).sized(1) & leaving).is_empty():
                continue
            pieces.extend([polygon] if polygon.is_box() else polygon.decompose_convex())
        if pieces:
            ports[layer] = pieces
    return ports


# network

def solve(network, injections, references):
    """Terminal potentials with every reference node at 0 V, and each terminal's own
    resistance to the references.

    Ports are keyed by (layer ID, index in that layer's port list). injections maps a
    terminal's key to the current that it drives into the net (A); references holds
    the keys of the reference ports.
    """
    # series resistors and dangling ends through internal nodes are joined first
    network.simplify()
    nodes = list(network.each_node())
    order = {node.object_id(): position for position, node in enumerate(nodes)}
    terminal = {}
    grounded = set()
    for position, node in enumerate(nodes):
        if node.type() != pex.RNode.PolygonPort:
            continue
        key = (node.layer(), node.port_index())
        if key in references:
            grounded.add(position)
        elif key in injections:
            terminal[key] = position
    missing = [key for key in injections if key not in terminal]
    if missing:
        raise ReturnsError(f"{len(missing)} unit terminals left no node in the network")
    if not grounded:
        raise ReturnsError("the net has no reference port")

    neighbours = [[] for _ in nodes]
    for element in network.each_element():
        a = order[element.a().object_id()]
        b = order[element.b().object_id()]
        value = 1.0 / element.resistance()
        neighbours[a].append((b, value))
        neighbours[b].append((a, value))

    # the parts of the net that hold terminals, each bounded by its references; a part
    # without a terminal stays at 0 V, and leaving it out keeps the matrix to the loop's
    # own metal, where the whole VSS net of a full-size block would not fit in memory
    reached = set()
    opened = []
    for start in terminal.values():
        if start in reached:
            continue
        part = {start}
        frontier = [start]
        bounded = False
        while frontier:
            node = frontier.pop()
            for other, _ in neighbours[node]:
                if other in grounded:
                    bounded = True
                elif other not in part:
                    part.add(other)
                    frontier.append(other)
        reached |= part
        if not bounded:
            opened += [key for key, position in terminal.items() if position in part]
    if opened:
        raise ReturnsError(f"{len(opened)} unit terminals have no path to a reference port")

    free = sorted(reached)
    where = {node: position for position, node in enumerate(free)}
    entries, row_index, column_index = [], [], []
    for node in free:
        row = where[node]
        for other, value in neighbours[node]:
            entries.append(value)
            row_index.append(row)
            column_index.append(row)
            if other in where:
                entries.append(-value)
                row_index.append(row)
                column_index.append(where[other])
    size = len(free)
    factor = splu(csc_matrix((entries, (row_index, column_index)), shape=(size, size)))
    keys = list(injections)
    rows = [where[terminal[key]] for key in keys]
    drive = np.zeros(size)
    for column, key in enumerate(keys):
        drive[rows[column]] = injections[key]
    potentials = factor.solve(drive)

    # each terminal's own resistance is a diagonal entry of the inverse, found a block of
    # columns at a time so that the whole inverse is never held
    own = np.zeros(len(keys))
    for first in range(0, len(keys), OWN_BLOCK):
        block = rows[first:first + OWN_BLOCK]
        sources = np.zeros((size, len(block)))
        sources[block, range(len(block))] = 1.0
        solved = factor.solve(sources)
        own[first:first + len(block)] = solved[block, range(len(block))]
    return ({key: float(potentials[rows[column]]) for column, key in enumerate(keys)},
            {key: float(own[column]) for column, key in enumerate(keys)})


@dataclasses.dataclass
class Junction:
    name: str
    units: int = 0
    emitter_resistance: list = dataclasses.field(default_factory=list)
    base_resistance: list = dataclasses.field(default_factory=list)
    emitter_potential: list = dataclasses.field(default_factory=list)
    base_potential: list = dataclasses.field(default_factory=list)

    @property
    def drop(self):
        """Mean emitter potential less mean base potential: the VBE that the returns take."""
        return float(np.mean(self.emitter_potential) - np.mean(self.base_potential))


@dataclasses.dataclass
class Variant:
    name: str
    junctions: dict
    offset: float        # V, clockwise drops less counter-clockwise ones
    error: float         # Iz error at full scale, fraction of full scale


@dataclasses.dataclass
class Result:
    cell: str
    reference: str
    variants: dict
    bound: float

    @property
    def worst(self):
        return max(self.variants.values(), key=lambda variant: abs(variant.error))

    @property
    def passed(self):
        return abs(self.worst.error) <= self.bound


def unit_currents(junction_nets, units):
    """Emitter and base current of one unit of each junction at full scale."""
    counts = {name: sum(1 for unit in units if unit.junction == name) for name in junction_nets}
    currents = {}
    for name in junction_nets:
        if name not in FULL_SCALE_CURRENTS:
            raise ReturnsError(f"no full-scale current is known for junction {name}")
        if counts[name] == 0:
            raise ReturnsError(f"junction {name} has no unit in the layout")
        collector = FULL_SCALE_CURRENTS[name] / counts[name]
        currents[name] = (collector * (1 + 1 / CURRENT_GAIN), collector / CURRENT_GAIN)
    return currents



def measure_net(tech, connectivity, net_name, units, currents, reference, dbu):
    """Potential and own resistance of every unit terminal on one net, by (unit, terminal)."""
    net = connectivity.circuit.net_by_name(net_name)
    if net is None:
        raise ReturnsError(f"no net {net_name} in the layout")
    shapes, references = reference(net)
    ports = {0: []}
    injections = {}
    owners = {}
    for unit in units:
        emitter_current, base_current = currents[unit.junction]
        terminals = []
        if unit.emitter_net == net_name:
            terminals.append(("E", [unit.emitter], emitter_current))
        if unit.base_net == net_name:
            terminals.append(("B", unit.bases, -base_current))
        for terminal, polygons, current in terminals:
            # a unit's base contacts share its base current
            for polygon in polygons:
                key = (0, len(ports[0]))
                ports[0].append(polygon)
                injections[key] = current / len(polygons)
                owners.setdefault((unit, terminal), []).append(key)
    reference_keys = set()
    for layer, pieces in references.items():
        start = len(ports.setdefault(layer, []))
        ports[layer].extend(pieces)
        reference_keys.update((layer, start + offset) for offset in range(len(pieces)))

    network = pex.RNetExtractor(dbu).extract(tech, shapes, {}, ports)
    potentials, own = solve(network, injections, reference_keys)
    # several contacts of one terminal count as in parallel
    return {owner: (float(np.mean([potentials[key] for key in keys])),
                    1.0 / sum(1.0 / own[key] for key in keys))
            for owner, keys in owners.items()}


def measure_variant(name, values, connectivity, units, loop, currents, reference, dbu):
    tech = technology(values)
    junctions = {junction: Junction(junction) for junction in loop.clockwise + loop.counter_clockwise}
    members = [unit for unit in units if unit.junction in junctions]
    nets = sorted({unit.emitter_net for unit in members} | {unit.base_net for unit in members})
    for net_name in nets:
        found = measure_net(tech, connectivity, net_name, members, currents, reference, dbu)
        for (unit, terminal), (potential, resistance) in found.items():
            junction = junctions[unit.junction]
            if terminal == "E":
                junction.emitter_potential.append(potential)
                junction.emitter_resistance.append(resistance)
            else:
                junction.base_potential.append(potential)
                junction.base_resistance.append(resistance)
    for junction in junctions.values():
        junction.units = len(junction.emitter_potential)
    return loop_variant(name, junctions, loop)


def loop_variant(name, junctions, loop):
    """Iz = Ix Iy / Iu exp((clockwise drops - counter-clockwise drops) / (n VT))."""
    offset = (sum(junctions[member].drop for member in loop.clockwise)
              - sum(junctions[member].drop for member in loop.counter_clockwise))
    ideality = devices.HbtFigures(*kit_figures.HBT[("typ", TEMPERATURE)]).ideality
    error = math.expm1(offset / (ideality * devices.thermal_voltage(TEMPERATURE)))
    return Variant(name, junctions, offset, error)


def measure(path, cell_name=None, frame=None, resistances=None):
    """frame is (floorplan, group): the group's edge is the reference in place of the pins."""
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    try:
        design, junction_nets = netlist.loop_nets(cell.name)
    except ValueError as error:
        raise ReturnsError(str(error)) from None
    loop = design.loops[0]
    resistances = resistances or read_resistances()
    connectivity = connect(layout, cell)
    units = find_units(layout, cell)
    if not units:
        raise ReturnsError(f"no npn13G2 unit in {cell.name}")
    name_units(units, connectivity, junction_nets, netlist.outside_hbts(cell.name), dbu)
    currents = unit_currents(junction_nets, units)

    if frame is None:
        description = "the cell's pins"

        def reference(net):
            ports = pin_ports(layout, cell, connectivity, net)
            if not ports:
                raise ReturnsError(f"net {net.expanded_name()} has no pin")
            return connectivity.geometry(net), ports
    else:
        box = group_box(*frame).to_itype(dbu)
        description = f"the edge of group {frame[1]} ({box.to_dtype(dbu)} um)"
        strip = round(EDGE_STRIP / dbu)

        def reference(net):
            shapes = connectivity.geometry(net, db.Region(box))
            ports = edge_ports(shapes, connectivity.geometry(net), box, strip)
            if not ports:
                raise ReturnsError(f"net {net.expanded_name()} does not cross the edge of group {frame[1]}")
            return shapes, ports

    variants = {name: measure_variant(name, values, connectivity, units, loop, currents, reference, dbu)
                for name, values in resistances.items()}
    return Result(cell.name, description, variants, RETURN_ERROR_SHARE * TRANSFER_LIMIT)


def report(result):
    lines = [f"returns of {result.cell}, to {result.reference}, at full scale "
             f"(Ix = Iy = {max(GRID) * 1e6:g} uA, Iu = {UNIT * 1e6:g} uA, Iz = {FULL_SCALE * 1e6:g} uA)"]
    for variant in result.variants.values():
        lines.append(f"  {variant.name} resistances:")
        lines.append("    junction  units  emitter R (ohm) mean, min, max  base R (ohm) mean  "
                     "emitter (uV)  base (uV)  drop (uV)")
        for junction in variant.junctions.values():
            emitter = junction.emitter_resistance
            lines.append(f"    {junction.name:<8}  {junction.units:>5}  "
                         f"{np.mean(emitter):8.2f} {min(emitter):8.2f} {max(emitter):8.2f}  "
                         f"{np.mean(junction.base_resistance):16.2f}  "
                         f"{np.mean(junction.emitter_potential) * 1e6:12.2f}  "
                         f"{np.mean(junction.base_potential) * 1e6:9.3f}  {junction.drop * 1e6:9.2f}")
        lines.append(f"    loop offset {variant.offset * 1e6:+.2f} uV, Iz error {variant.error * 100:+.4f} % "
                     f"of full scale")
    worst = result.worst
    verdict = "PASS" if result.passed else "FAIL"
    lines.append(f"returns: {verdict} {result.cell}, Iz error {worst.error * 100:+.4f} % of full scale "
                 f"({worst.name} resistances) against {result.bound * 100:.2f} %")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m turlix.rules.returns",
                                     description="Emitter and base return resistance of the loop units.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    parser.add_argument("--floorplan", help="the block's floorplan table, with --group")
    parser.add_argument("--group", help="the group whose edge is the reference, in place of the pins")
    args = parser.parse_args(argv)
    if (args.floorplan is None) != (args.group is None):
        parser.error("--floorplan and --group go together")
    try:
        frame = (args.floorplan, args.group) if args.group else None
        result = measure(args.gds, args.cell, frame)
    except (LayoutError, RuntimeError) as error:
        print(f"returns: {error}")
        print("returns: FAIL")
        return 2
    print(report(result))
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
