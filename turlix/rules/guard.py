"""Dummy-neighbour and substrate-ring rule, read from the GDS."""

import argparse
import os
import sys
from collections import Counter
from dataclasses import dataclass, field

import klayout.db as db

from turlix.layout import kit

# sites are matched within this distance of their expected position
SITE_TOLERANCE = 0.05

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


class GuardError(Exception):
    pass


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
class Result:
    cell: str
    findings: list = field(default_factory=list)
    active: int = 0
    dummies: int = 0
    pitch: tuple = (0.0, 0.0)

    @property
    def passed(self):
        return not self.findings


def read(path, cell_name=None):
    if not os.path.isfile(path):
        raise GuardError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise GuardError(f"cannot read {path}: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise GuardError(f"{path} has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise GuardError(f"{path} has no top cell")
    if len(tops) == 1:
        return layout, tops[0]

    # several top cells: take the one named after the file (build/gds/CELL.gds)
    stem = os.path.splitext(os.path.basename(path))[0]
    for top in tops:
        if top.name == stem:
            return layout, top
    names = ", ".join(sorted(top.name for top in tops))
    raise GuardError(f"{path} has several top cells ({names}); name one with --cell")


def flat(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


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


def infer_pitch(centres, axis, tolerance, dbu):
    """Most frequent spacing of adjacent units along one axis, in dbu."""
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
    if not steps:
        name = "x" if axis == 0 else "y"
        raise GuardError(f"cannot infer the site pitch in {name}: no two units share a "
                         f"{'row' if axis == 0 else 'column'}")

    # merge spacings that differ by less than the tolerance, then take the clear winner
    merged = Counter()
    for group in clusters(list(steps.elements()), tolerance):
        merged[Counter(group).most_common(1)[0][0]] += len(group)
    ranked = merged.most_common()
    if len(ranked) > 1 and ranked[0][1] == ranked[1][1]:
        name = "x" if axis == 0 else "y"
        spacings = ", ".join(f"{step * dbu:.3f}" for step, _ in ranked)
        raise GuardError(f"cannot infer the site pitch in {name}: spacings {spacings} um "
                         f"are equally common")
    return ranked[0][0]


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

def enclosed(polygon, probe):
    hull = db.Polygon(list(polygon.each_point_hull()))
    holes = db.Region(hull) - db.Region(polygon)
    return probe.interacting(holes).count()


def gap_positions(ring, probe):
    """Openings through which a unit inside the ring reaches the ring's bounding box."""
    frame = db.Region(ring.bbox())
    inside = (frame - ring).interacting(probe)
    return list((inside.edges() & frame.edges()).merged().each())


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
    centres = [polygon.bbox().center() for polygon in windows.each()]
    points = [(centre.x, centre.y) for centre in centres]
    probe = db.Region([db.Box(centre.x - 1, centre.y - 1, centre.x + 1, centre.y + 1)
                       for centre in centres])

    pitch_x = infer_pitch(points, 0, tolerance, dbu)
    pitch_y = infer_pitch(points, 1, tolerance, dbu)
    result.pitch = (um(pitch_x), um(pitch_y))
    origin_x = grid_offset([x for x, _ in points], pitch_x, tolerance)
    origin_y = grid_offset([y for _, y in points], pitch_y, tolerance)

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

    # ring closure
    if rings.is_empty():
        findings.append(Finding("no substrate ring: no p+ diffusion (Activ in pSD, outside "
                                "NWell) is contacted to Metal1"))
        most = None
    else:
        most = max(enclosed(polygon, probe) for polygon in rings.each())
    if most is not None and most < len(centres):
        mouths = gap_positions(rings, probe)
        outside = len(centres) - most
        if mouths:
            for edge in mouths:
                middle = db.Point((edge.p1.x + edge.p2.x) // 2, (edge.p1.y + edge.p2.y) // 2)
                findings.append(Finding(f"substrate ring open, gap {um(edge.length()):.3f} um "
                                        f"wide ({outside} of {len(centres)} emitter windows "
                                        f"not enclosed)", um(middle.x), um(middle.y)))
        else:
            findings.append(Finding(f"substrate ring open: {outside} of {len(centres)} emitter "
                                    f"windows are not enclosed by one closed ring"))

    # dummies are units whose emitter metal is on the ring net
    layers = {"ptap": ptap, **{f"m{level}": metals[level - 1] for level in range(1, 6)}}
    links = [("ptap", cont, "m1")] + [(f"m{level}", vias[level - 1], f"m{level + 1}")
                                      for level in range(1, 5)]
    net = trace({"ptap": rings}, layers, links)
    with_m1 = windows.overlapping(metals[0])
    tied = (with_m1.overlapping(net["m1"])
            + windows.not_overlapping(metals[0]).overlapping(net["m2"]))
    dummy = {(polygon.bbox().center().x, polygon.bbox().center().y) for polygon in tied.each()}

    # site lookup
    sites = {}
    for x, y in points:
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
    for unit_x, unit_y in sorted(points, key=lambda point: (point[1], point[0])):
        if (unit_x, unit_y) in dummy:
            result.dummies += 1
            continue
        result.active += 1
        empty = [side for (step_x, step_y), side in DIRECTIONS.items()
                 if not occupied(unit_x + step_x * pitch_x, unit_y + step_y * pitch_y)]
        if empty:
            sides = "side" if len(empty) == 1 else "sides"
            findings.append(Finding(f"active unit has no occupied neighbour site on its "
                                    f"{', '.join(empty)} {sides}", um(unit_x), um(unit_y)))
    return result


def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    return check_layout(layout, cell)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m turlix.rules.guard",
                                     description="Dummy-neighbour and substrate-ring rule.")
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        result = check(args.gds, args.cell)
    except GuardError as error:
        print(f"guard: {error}")
        print("guard: FAIL")
        return 2
    for finding in result.findings:
        print(finding)
    if result.findings:
        count = len(result.findings)
        print(f"guard: FAIL {result.cell}, {count} finding{'s' if count > 1 else ''}")
        return 1
    print(f"guard: PASS {result.cell}, {result.active} active units, {result.dummies} dummies, "
          f"pitch {result.pitch[0]:.3f} x {result.pitch[1]:.3f} um, substrate ring closed")
    return 0


if __name__ == "__main__":
    sys.exit(main())
