"""Dummy-neighbour and substrate-ring rule, read from the GDS."""

import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from turlix.layout import kit
from turlix.rules.gds import LayoutError as GuardError
from turlix.rules.gds import checked, flat, read

# sites are matched within this distance of their expected position
SITE_TOLERANCE = 0.05

# nSD.block, drawn by the npn PCells over the base
NSD_BLOCK = (7, 21)

TERMINALS = {"C": "collector", "B": "base", "E": "emitter"}

DIRECTIONS = {
    (-1, 0): "left",
    (1, 0): "right",
    (0, 1): "top",
    (0, -1): "bottom",
    (-1, 1): "top-left",
    (1, 1): "top-right",
    (-1, -1): "bottom-left",
    (1, -1): "bottom-right",
}


@dataclass
class Finding:
    message: str
    x: float | None = None
    y: float | None = None

    def __str__(self):
        if self.x is None:
            return self.message
        return f"({self.x:.3f}, {self.y:.3f}) um: {self.message}"


@dataclass
class Array:
    low: tuple
    high: tuple
    units: int
    pitch: tuple = (0.0, 0.0)
    active: int = 0
    dummies: int = 0

    def __str__(self):
        return (f"array of {self.units} units from ({self.low[0]:.3f}, {self.low[1]:.3f}) "
                f"to ({self.high[0]:.3f}, {self.high[1]:.3f}) um")


@dataclass
class Result:
    cell: str
    findings: list = field(default_factory=list)
    arrays: list = field(default_factory=list)
    lone: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.findings

    @property
    def active(self):
        return sum(array.active for array in self.arrays)

    @property
    def dummies(self):
        return sum(array.dummies for array in self.arrays)

    @property
    def pitch(self):
        if not self.arrays:
            return (0.0, 0.0)
        return max(self.arrays, key=lambda array: array.units).pitch


def lone_text(positions):
    count = len(positions)
    where = ", ".join(f"({x:.3f}, {y:.3f})" for x, y in positions)
    return f"{count} HBT{'s' if count > 1 else ''} outside any array at {where} um"


# site grid

def clusters(values, tolerance):
    """Group sorted values whose neighbours lie within the tolerance."""
    groups = []
    for value in sorted(values):
        if groups and value - groups[-1][-1] <= tolerance:
            groups[-1].append(value)
        else:
            groups.append([value])
    return groups


def spacings(centres, axis, tolerance):
    """Spacings of adjacent units along one axis, in dbu, most common first."""
    other = 1 - axis
    lines = {}
    for group in clusters([centre[other] for centre in centres], tolerance):
        for value in group:
            lines[value] = group[0]
    rows = {}
    for centre in centres:
        rows.setdefault(lines[centre[other]], []).append(centre[axis])
    steps = Counter()
    for values in rows.values():
        ordered = sorted(values)
        for low, high in zip(ordered, ordered[1:]):
            if high - low > tolerance:
                steps[high - low] += 1

    # spacings that differ by less than the tolerance count as one
    merged = Counter()
    for group in clusters(list(steps.elements()), tolerance):
        merged[Counter(group).most_common(1)[0][0]] += len(group)
    return merged.most_common()


def infer_pitch(centres, axis, tolerance, dbu, array=None):
    """Most frequent spacing of adjacent units along one axis, in dbu."""
    name = "x" if axis == 0 else "y"
    where = f" of the {array}" if array is not None else ""
    ranked = spacings(centres, axis, tolerance)
    if not ranked:
        raise GuardError(f"cannot infer the site pitch in {name}{where}: no two units share a "
                         f"{'row' if axis == 0 else 'column'}")
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        steps = ", ".join(f"{step * dbu:.3f}" for step, _ in ranked)
        raise GuardError(f"cannot infer the site pitch in {name}{where}: spacings {steps} um "
                         f"are equally common")
    return ranked[0][0]


def cell_pitch(centres, tolerance):
    """Site pitch in x and y of the whole cell, or None when no two units share a row or column."""
    pitch = []
    for axis in (0, 1):
        ranked = spacings(centres, axis, tolerance)
        if not ranked:
            pitch.append(None)
            continue

        # a tie takes the wider spacing, so that neither array falls apart
        pitch.append(max(step for step, count in ranked if count == ranked[0][1]))
    known = [step for step in pitch if step is not None]
    if not known:
        return None
    return tuple(step if step is not None else known[0] for step in pitch)


def neighbourhoods(centres, tolerance):
    """Split the emitter windows into groups of neighbours, as lists of indices."""
    count = len(centres)
    pitch = cell_pitch(centres, tolerance)
    if pitch is None:
        return [[index] for index in range(count)]
    pitch_x, pitch_y = pitch

    parent = list(range(count))

    def root(index):
        while parent[index] != index:
            parent[index] = parent[parent[index]]
            index = parent[index]
        return index

    # neighbours lie within 1.5 pitches on both axes: this takes in the diagonal site and
    # leaves out a window beyond an empty site, with half a pitch to spare either way
    order = sorted(range(count), key=lambda index: centres[index])
    for position, first in enumerate(order):
        x, y = centres[first]
        for second in order[position + 1:]:
            if 2 * (centres[second][0] - x) > 3 * pitch_x:
                break
            if 2 * abs(centres[second][1] - y) <= 3 * pitch_y:
                parent[root(second)] = root(first)

    groups = {}
    for index in order:
        groups.setdefault(root(index), []).append(index)
    return sorted(groups.values(),
                  key=lambda group: (min(centres[index][1] for index in group),
                                     min(centres[index][0] for index in group)))


def grid_offset(values, pitch, tolerance):
    """Residue, modulo the pitch, shared by the most units."""
    residues = Counter(value % pitch for value in values)

    def support(residue):
        return sum(count for other, count in residues.items()
                   if min(abs(other - residue), pitch - abs(other - residue)) <= tolerance)

    return min(residues, key=lambda residue: (-support(residue), residue))


def off_grid(value, origin, pitch, tolerance):
    residue = (value - origin) % pitch
    return min(residue, pitch - residue) > tolerance


# nets

def trace(seed, layers, links):
    """Grow a net from seed polygons across (lower, cut, upper) links until it stops growing."""
    net = {name: db.Region() for name in layers}
    net.update(seed)
    areas = None
    while True:
        for lower, cut, upper in links:
            cuts = cut.overlapping(net[lower]) + cut.overlapping(net[upper])
            net[upper] = (net[upper] + layers[upper].overlapping(cuts)).merged()
            net[lower] = (net[lower] + layers[lower].overlapping(cuts)).merged()
        now = tuple(net[name].area() for name in layers)
        if now == areas:
            return net
        areas = now


# ring

def probes(centres):
    return db.Region([db.Box(x - 1, y - 1, x + 1, y + 1) for x, y in centres])


def enclosures(rings, centres):
    """Each ring polygon with the indices of the emitter windows in its holes."""
    where = {}
    for index, centre in enumerate(centres):
        where.setdefault(centre, []).append(index)
    probe = probes(where)
    found = []
    for polygon in rings.each():
        hull = db.Polygon(list(polygon.each_point_hull()))
        holes = db.Region(hull) - db.Region(polygon)
        inside = set()
        for box in probe.interacting(holes).each():
            centre = box.bbox().center()
            inside.update(where[(centre.x, centre.y)])
        found.append((polygon, inside))
    return found


def gap_positions(rings, frame, probe):
    """Openings through which a unit inside the frame reaches the frame's edge."""
    frame = db.Region(frame)
    inside = (frame - rings).interacting(probe)
    return list((inside.edges() & frame.edges()).merged().each())


def check_ring(array, members, owner, centres, rings, found, dbu):
    """Findings on the closed ring of one array; owner maps every array window to its array."""
    def um(value):
        return value * dbu

    members = set(members)
    others = {index for index, other in owner.items() if other is not array}
    covering = [inside for _, inside in found if members <= inside]
    if any(not inside & others for inside in covering):
        return []
    most = max(len(inside & members) for _, inside in found)
    outside = len(members) - most
    box = db.Box()
    for index in members:
        box += db.Point(*centres[index])

    # an open ring is the smallest ring polygon whose outline holds the array
    outlines = [polygon.bbox() for polygon, _ in found if box.inside(polygon.bbox())]
    if outlines:
        frame = min(outlines, key=lambda outline: outline.area())

        # a ring around a single window is that unit's own tie, which would wall the
        # unit off from the gap
        walls = db.Region([polygon for polygon, inside in found if len(inside) != 1])
        mouths = gap_positions(walls, frame, probes(centres[index] for index in members))
        findings = []
        for edge in mouths:
            middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
            findings.append(Finding(f"substrate ring open around the {array}, gap "
                                    f"{um(edge.length()):.3f} um wide ({outside} of "
                                    f"{len(members)} emitter windows not enclosed)",
                                    um(middle.x), um(middle.y)))
        if findings:
            return findings

    if covering:
        smallest = min(covering, key=len)
        shared = []
        for index in sorted(smallest & others):
            if owner[index] not in shared:
                shared.append(owner[index])
        names = " and the ".join(str(other) for other in shared)
        return [Finding(f"{array} has no closed ring of its own: its ring also encloses "
                        f"the {names}")]
    return [Finding(f"no closed substrate ring encloses the whole {array}: {outside} of "
                    f"{len(members)} emitter windows are left out")]


# unit terminals

def centre_set(region):
    return {(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in region.each()}


def terminals(windows, devices, activ, psd, nsd_block, cont, metal1, net):
    """Window centres of the units whose contact was found, and of those tied to the ring net.

    Both are dicts by terminal letter. Collector and base contacts are told apart as in the
    kit's LVS deck: inside the npn's TRANS area the collector contact sits on n+ Activ and
    the base contact on nSD.block. A window takes the terminals of the TRANS area around it.
    """
    inside = cont.inside(devices)
    contacts = {
        "C": inside.overlapping(activ - psd).not_overlapping(nsd_block),
        "B": inside.overlapping(nsd_block).not_overlapping(activ),
    }
    found = {}
    tied = {}
    for terminal, region in contacts.items():
        found[terminal] = centre_set(windows.inside(devices.interacting(region)))
        on_net = region.overlapping(net["m1"])
        tied[terminal] = centre_set(windows.inside(devices.interacting(on_net)))

    # the emitter metal is the Metal1 on the window, else the Metal2 over it
    with_m1 = windows.overlapping(metal1)
    tied["E"] = centre_set(with_m1.overlapping(net["m1"])
                           + windows.not_overlapping(metal1).overlapping(net["m2"]))
    return found, tied


def listing(words):
    return words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"


def role(centre, found, tied):
    """Whether the unit at centre is a dummy, and a note when its ties look wrong."""
    missing = [TERMINALS[letter] for letter in "CB" if centre not in found[letter]]
    if missing:
        return False, (f"no {' or '.join(missing)} contact found in the unit's TRANS area, "
                       f"counted as an active unit")
    on = [letter for letter in TERMINALS if centre in tied[letter]]
    if len(on) == len(TERMINALS):
        return True, None

    # an active unit may have its emitter on the ring net, as a grounded junction does
    if on in ([], ["E"]):
        return False, None
    off = [TERMINALS[letter] for letter in TERMINALS if letter not in on]
    return False, (f"{listing([TERMINALS[letter] for letter in on])} tied to the substrate "
                   f"ring but {listing(off)} not: counted as an active unit, a dummy ties "
                   f"all three")


# array grid

def check_grid(array, centres, roles, tolerance, dbu, findings):
    """Pitch, site grid and eight neighbours of every active unit of one array.

    roles maps a window centre to whether the unit is a dummy and to a note on its ties.
    """
    def um(value):
        return value * dbu

    pitch_x = infer_pitch(centres, 0, tolerance, dbu, array)
    pitch_y = infer_pitch(centres, 1, tolerance, dbu, array)
    array.pitch = (um(pitch_x), um(pitch_y))
    origin_x = grid_offset([x for x, _ in centres], pitch_x, tolerance)
    origin_y = grid_offset([y for _, y in centres], pitch_y, tolerance)

    # site lookup
    sites = {}
    for x, y in centres:
        if off_grid(x, origin_x, pitch_x, tolerance) or off_grid(y, origin_y, pitch_y, tolerance):
            findings.append(Finding("emitter window off the site grid", um(x), um(y)))
            continue
        key = (round((x - origin_x) / pitch_x), round((y - origin_y) / pitch_y))
        sites.setdefault(key, []).append((x, y))

    def occupied(x, y):
        key = (round((x - origin_x) / pitch_x), round((y - origin_y) / pitch_y))
        return any(abs(x - sx) <= tolerance and abs(y - sy) <= tolerance
                   for sx, sy in sites.get(key, []))

    # eight neighbours of every active unit
    for unit_x, unit_y in sorted(centres, key=lambda point: (point[1], point[0])):
        dummy, note = roles[(unit_x, unit_y)]
        if dummy:
            array.dummies += 1
            continue
        array.active += 1
        if note is not None:
            findings.append(Finding(note, um(unit_x), um(unit_y)))
        empty = [side for (step_x, step_y), side in DIRECTIONS.items()
                 if not occupied(unit_x + step_x * pitch_x, unit_y + step_y * pitch_y)]
        if empty:
            sides = "side" if len(empty) == 1 else "sides"
            findings.append(Finding(f"active unit has no occupied neighbour site on its "
                                    f"{', '.join(empty)} {sides}", um(unit_x), um(unit_y)))


def check_layout(layout, cell):
    dbu = layout.dbu
    tolerance = round(SITE_TOLERANCE / dbu)
    result = Result(cell.name)
    findings = result.findings

    def um(value):
        return value * dbu

    windows = flat(layout, cell, kit.EMWIND)
    if windows.is_empty():
        raise GuardError(f"no units found in {cell.name}: no emitter windows on EmWind "
                         f"{kit.EMWIND[0]}/{kit.EMWIND[1]}")
    centres = [(polygon.bbox().center().x, polygon.bbox().center().y)
               for polygon in windows.each()]

    # arrays and lone HBTs
    groups = neighbourhoods(centres, tolerance)
    result.lone = [(um(centres[group[0]][0]), um(centres[group[0]][1]))
                   for group in groups if len(group) == 1]
    members = [group for group in groups if len(group) > 1]
    if not members:
        raise GuardError(f"no array found in {cell.name}: {lone_text(result.lone)}")
    owner = {}
    for group in members:
        xs = [centres[index][0] for index in group]
        ys = [centres[index][1] for index in group]
        array = Array((um(min(xs)), um(min(ys))), (um(max(xs)), um(max(ys))), len(group))
        result.arrays.append(array)
        owner.update((index, array) for index in group)

    # conductors
    activ = flat(layout, cell, kit.ACTIV)
    psd = flat(layout, cell, kit.PSD)
    nwell = flat(layout, cell, kit.NWELL)
    cont = flat(layout, cell, kit.CONT)
    metals = [flat(layout, cell, spec) for spec in kit.METALS]
    vias = [flat(layout, cell, spec) for spec in kit.VIAS]

    ptap = ((activ & psd) - nwell).merged()
    contacts = cont.overlapping(metals[0])
    rings = ptap.overlapping(contacts)

    # ring closure, one ring an array
    if rings.is_empty():
        findings.append(Finding("no substrate ring: no p+ diffusion (Activ in pSD, outside "
                                "NWell) is contacted to Metal1"))
    else:
        found = enclosures(rings, centres)
        for array, group in zip(result.arrays, members):
            findings.extend(check_ring(array, group, owner, centres, rings, found, dbu))

    # dummies have collector, base and emitter on the ring net
    layers = {"ptap": ptap, **{f"m{level}": metals[level - 1] for level in range(1, 6)}}
    links = [("ptap", cont, "m1")] + [(f"m{level}", vias[level - 1], f"m{level + 1}")
                                      for level in range(1, 5)]
    net = trace({"ptap": rings}, layers, links)
    devices = flat(layout, cell, kit.TRANS).interacting(windows)
    found, tied = terminals(windows, devices, activ, psd, flat(layout, cell, NSD_BLOCK), cont,
                            metals[0], net)
    roles = {centre: role(centre, found, tied) for centre in centres}

    for array, group in zip(result.arrays, members):
        check_grid(array, [centres[index] for index in group], roles, tolerance, dbu, findings)
    return result


def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    return check_layout(layout, cell)


def main(argv=None):
    result = checked(argv, "guard", "Dummy-neighbour and substrate-ring rule.", check)
    if result is None:
        return 2

    several = len(result.arrays) > 1
    if several:
        for array in result.arrays:
            print(f"{array}: {array.active} active units, {array.dummies} dummies, "
                  f"pitch {array.pitch[0]:.3f} x {array.pitch[1]:.3f} um")
    if result.lone:
        print(f"{lone_text(result.lone)}, not judged as "
              f"{'an array unit' if len(result.lone) == 1 else 'array units'}")
    for finding in result.findings:
        print(finding)
    if result.findings:
        count = len(result.findings)
        print(f"guard: FAIL {result.cell}, {count} finding{'s' if count > 1 else ''}")
        return 1
    if several:
        print(f"guard: PASS {result.cell}, {len(result.arrays)} arrays, {result.active} active "
              f"units, {result.dummies} dummies, substrate rings closed")
    else:
        print(f"guard: PASS {result.cell}, {result.active} active units, {result.dummies} "
              f"dummies, pitch {result.pitch[0]:.3f} x {result.pitch[1]:.3f} um, substrate ring "
              f"closed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
