"""Space beside wide metal lines (kit rules M1.e, M1.f, Mn.e, Mn.f and TM2.bR), measured
from the GDS."""

import bisect
import sys
from dataclasses import dataclass, field

import klayout.db as db

from turlix.layout import kit
from turlix.rules.gds import LayoutError, checked, flat, read

TOP_METAL2 = (134, 0)

# the kit leaves TopMetal2 under the inductor marker out of the wide part for TM2.bR
INDUCTOR = (27, 0)


@dataclass(frozen=True)
class Rule:
    name: str
    layer: str
    spec: tuple
    width: float        # lines wider than this are wide, um
    run: float          # parallel runs longer than this are checked, um
    space: float        # least space, um
    window: float       # reach of the search for the least space, um


def _table():
    rules = [Rule("M1.e", "Metal1", kit.METAL1, 0.3, 1.0, 0.22, 2.0),
             Rule("M1.f", "Metal1", kit.METAL1, 10.0, 10.0, 0.6, 2.0)]
    for number, spec in enumerate(kit.METALS[1:], start=2):
        rules.append(Rule(f"M{number}.e", f"Metal{number}", spec, 0.39, 1.0, 0.24, 2.0))
        rules.append(Rule(f"M{number}.f", f"Metal{number}", spec, 10.0, 10.0, 0.6, 2.0))
    rules.append(Rule("TM2.bR", "TopMetal2", TOP_METAL2, 5.0, 50.0, 5.0, 10.0))
    return rules


RULES = _table()


@dataclass(frozen=True)
class Gap:
    rule: str
    layer: str
    space: float
    run: float
    x: float
    y: float

    def __str__(self):
        return f"({self.x:.3f}, {self.y:.3f}) um"


@dataclass
class Line:
    rule: Rule
    wide: bool = False
    least: Gap | None = None


@dataclass
class Result:
    cell: str
    lines: list = field(default_factory=list)
    violations: list = field(default_factory=list)

    @property
    def passed(self):
        return not self.violations


# boundary edges

def _sides(edges, layer, dbu):
    """Sort edges into sides, keyed by (axis, outward sign): (coordinate, low, high) in dbu.

    Axis 0 holds horizontal edges at a y, axis 1 vertical edges at an x. KLayout runs hulls
    clockwise, so the inside of an edge is on its right: an edge running towards +x is the
    top of its shape and faces +y, one running towards +y is a left side and faces -x.
    """
    sides = {(axis, sign): [] for axis in (0, 1) for sign in (-1, 1)}
    for edge in edges.each():
        x1, y1, x2, y2 = edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y
        if y1 == y2 and x1 != x2:
            sides[(0, 1 if x2 > x1 else -1)].append((y1, min(x1, x2), max(x1, x2)))
        elif x1 == x2 and y1 != y2:
            sides[(1, 1 if y2 < y1 else -1)].append((x1, min(y1, y2), max(y1, y2)))
        elif x1 != x2:
            raise LayoutError(f"{layer} has an edge at an angle from ({x1 * dbu:.3f}, "
                              f"{y1 * dbu:.3f}) to ({x2 * dbu:.3f}, {y2 * dbu:.3f}) um, "
                              f"which the wide-metal check cannot measure")
    return sides


def _wide_part(metal, rule, dbu, inductor):
    half = rule.width / 2 / dbu
    if abs(half - round(half)) > 1e-6:
        raise LayoutError(f"half the {rule.name} width ({rule.width / 2} um) is not a whole "
                          f"number of database units of {dbu} um")
    half = round(half)
    body = metal - inductor if rule.spec == TOP_METAL2 else metal
    return body.sized(-half).sized(half)


def _gaps(rule, metal_sides, wide_sides, dbu):
    """Every pair of a wide edge and a facing metal edge within the window, with a run
    above the limit, as (space, run, box) in dbu."""
    window = round(rule.window / dbu)
    limit = round(rule.run / dbu)
    found = []
    for (axis, sign), wide in wide_sides.items():

        # facing edges run the other way, on the outside of the wide edge
        facing = sorted((sign * coordinate, low, high)
                        for coordinate, low, high in metal_sides[(axis, -sign)])
        keys = [item[0] for item in facing]
        for coordinate, low, high in wide:
            near = sign * coordinate
            first = bisect.bisect_right(keys, near)
            last = bisect.bisect_right(keys, near + window)
            for other, other_low, other_high in facing[first:last]:
                run = min(high, other_high) - max(low, other_low)
                if run <= limit:
                    continue
                space = other - near
                start, stop = sorted((coordinate, sign * other))
                along = (max(low, other_low), min(high, other_high))
                box = (along[0], start, along[1], stop) if axis == 0 else (start, along[0], stop, along[1])
                found.append((space, run, box))
    return found


def _gap(rule, space, run, box, dbu):
    def um(value):
        return round(value * dbu, 6)

    return Gap(rule.name, rule.layer, um(space), um(run),
               um((box[0] + box[2]) / 2), um((box[1] + box[3]) / 2))


# check

def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    inductor = flat(layout, cell, INDUCTOR)
    result = Result(cell.name)

    metals = {}
    for rule in RULES:
        if rule.spec not in metals:
            metal = flat(layout, cell, rule.spec)
            metals[rule.spec] = (metal, _sides(metal.edges(), rule.layer, dbu))
        metal, metal_sides = metals[rule.spec]
        line = Line(rule)
        result.lines.append(line)

        wide = _wide_part(metal, rule, dbu, inductor)
        if wide.is_empty():
            continue
        line.wide = True

        # only wide edges on the metal's own boundary face a space
        wide_edges = (wide.edges() & metal.edges()).merged()
        gaps = _gaps(rule, metal_sides, _sides(wide_edges, rule.layer, dbu), dbu)
        if not gaps:
            continue
        space, run, box = min(gaps, key=lambda gap: (gap[0], gap[2][1], gap[2][0]))
        line.least = _gap(rule, space, run, box, dbu)

        # a gap between two wide lines is found from either side and counts once
        limit = round(rule.space / dbu)
        boxes = {}
        for space, run, box in gaps:
            if space < limit:
                boxes.setdefault(box, (space, run))
        for box, (space, run) in sorted(boxes.items(), key=lambda item: (item[0][1], item[0][0])):
            result.violations.append(_gap(rule, space, run, box, dbu))
    return result


# report

def line_text(line):
    rule = line.rule
    limits = (f"{rule.name:<7}{rule.layer:<10}wide > {rule.width:g} um, run > {rule.run:g} um, "
              f"space >= {rule.space:g} um:")
    if not line.wide:
        return f"{limits} no wide line"
    if line.least is None:
        return f"{limits} no neighbour within {rule.window:g} um"
    least = line.least
    return f"{limits} least {least.space:.3f} um at {least}, run {least.run:.3f} um"


def violation_text(gap, rule):
    return (f"{gap}: {gap.rule} on {gap.layer}, space {gap.space:.3f} um under "
            f"{rule.space:g} um, run {gap.run:.3f} um")


def main(argv=None):
    result = checked(argv, "wide-metal", "Space beside wide metal lines.", check)
    if result is None:
        return 2

    rules = {rule.name: rule for rule in RULES}
    for line in result.lines:
        print(line_text(line))
    for gap in result.violations:
        print(violation_text(gap, rules[gap.rule]))
    if result.violations:
        count = len(result.violations)
        print(f"wide-metal: FAIL {result.cell}, {count} violation{'s' if count > 1 else ''}")
        return 1
    measured = sum(line.wide for line in result.lines)
    print(f"wide-metal: PASS {result.cell}, {len(RULES)} rules, {measured} with wide lines, "
          f"no space under the rule")
    return 0


if __name__ == "__main__":
    sys.exit(main())
