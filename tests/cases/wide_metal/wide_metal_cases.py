"""Planted layouts for the wide-metal spacing tests, drawn with klayout.db."""

import math
from dataclasses import dataclass

import klayout.db as db

from turlix.layout import kit
from turlix.rules.wide_metal import INDUCTOR, RULES

STEP = kit.GRID

# narrow neighbours, no thinner than the least width of their layer
NEIGHBOUR_WIDTH = {"TopMetal2": 2.0}

# cases are tiled this far apart when several share one layout
TILE = 100.0


@dataclass(frozen=True)
class Case:
    name: str
    spec: tuple
    shapes: tuple       # boxes (x1, y1, x2, y2) or polygons ((x, y), ...) in um, in drawing order
    fails: frozenset    # rules the case must violate
    others: tuple = ()  # (layer, box) pairs on layers that are not measured


def _rule(name):
    return next(rule for rule in RULES if rule.name == name)


def line_case(name, rule, width, run, space, fails, margin=1.0):
    """A wide line along x with a narrow neighbour above it, centred on it."""
    neighbour = NEIGHBOUR_WIDTH.get(rule.layer, 0.2)
    wide = (0.0, 0.0, run + 2 * margin, width)
    above = (margin, width + space, margin + run, width + space + neighbour)
    return Case(name, rule.spec, (wide, above), frozenset({rule.name} if fails else ()))


def threshold_cases(rule_name):
    """Width, run and space of one rule, each just inside and just past its limit."""
    rule = _rule(rule_name)
    close = rule.space - STEP
    wider = rule.width + 0.5
    longer = rule.run + 1.0
    prefix = rule.name.replace(".", "_")
    return [
        line_case(f"{prefix}_width_at", rule, rule.width, longer, close, False),
        line_case(f"{prefix}_width_past", rule, rule.width + STEP, longer, close, True),
        line_case(f"{prefix}_run_at", rule, wider, rule.run, close, False),
        line_case(f"{prefix}_run_past", rule, wider, rule.run + STEP, close, True),
        line_case(f"{prefix}_space_under", rule, wider, longer, close, True),
        line_case(f"{prefix}_space_at", rule, wider, longer, rule.space, False),
    ]


def neighbours_case(name, near, far, nearer_first, nearer_above=True):
    """A wide Metal1 line between two narrow neighbours at unequal spaces."""
    wide = (0.0, 0.0, 5.0, 1.0)

    def above(space):
        return (1.0, 1.0 + space, 4.0, 1.2 + space)

    def below(space):
        return (1.0, -0.2 - space, 4.0, -space)

    nearer, farther = (above(near), below(far)) if nearer_above else (below(near), above(far))
    shapes = (nearer, wide, farther) if nearer_first else (farther, wide, nearer)
    fails = frozenset({"M1.e"} if near < _rule("M1.e").space else ())
    return Case(name, kit.METAL1, shapes, fails)


def notch_case(name, gap, fails):
    """A Metal2 U whose two wide arms face each other across the notch."""
    arm, height, base = 0.5, 3.0, 0.5
    right = 2 * arm + gap
    u_shape = ((0.0, 0.0), (0.0, height), (arm, height), (arm, base), (arm + gap, base),
               (arm + gap, height), (right, height), (right, 0.0))
    return Case(name, kit.METAL2, (u_shape,), frozenset({"M2.e"} if fails else ()))


def twin_cases():
    """Two wide lines side by side, closer than the rule of their layer."""
    cases = []
    for name, width, length in (("M1.e", 1.0, 5.0), ("M2.e", 1.0, 5.0), ("TM2.bR", 6.0, 55.0)):
        rule = _rule(name)
        lower = (0.0, 0.0, length, width)
        upper = (0.0, width + rule.space - STEP, length, 2 * width + rule.space - STEP)
        cases.append(Case(f"twin_{rule.layer}", rule.spec, (lower, upper), frozenset({name})))
    return cases


def inductor_case():
    """TM2.bR past its space, with the wide line under the inductor marker."""
    case = next(case for case in threshold_cases("TM2.bR") if case.name.endswith("space_under"))
    return Case("TM2_bR_inductor", case.spec, case.shapes, frozenset(),
                ((INDUCTOR, (-1.0, -1.0, 60.0, 7.0)),))


def hand_cases():
    return [
        # space 0.23 um, run 5 um, gap centred on (5.5, 1.115) um
        Case("hand_horizontal", kit.METAL3, ((0.0, 0.0, 20.0, 1.0), (3.0, 1.23, 8.0, 1.43)),
             frozenset({"M3.e"})),
        # space 0.2 um, run 6 um, gap centred on (-0.1, 7.0) um
        Case("hand_vertical", kit.METAL1, ((0.0, 0.0, 1.0, 20.0), (-0.4, 4.0, -0.2, 10.0)),
             frozenset({"M1.e"})),
    ]


def neighbour_cases():
    """Both spaces clear of M1.e, then both under it, in every drawing order and side."""
    cases = []
    for near, far in ((0.25, 0.3), (0.2, 0.21)):
        for nearer_first in (True, False):
            for nearer_above in (True, False):
                name = (f"neighbours_{round(near * 1000)}_{round(far * 1000)}"
                        f"_{'first' if nearer_first else 'last'}"
                        f"_{'above' if nearer_above else 'below'}")
                cases.append(neighbours_case(name, near, far, nearer_first, nearer_above))
    return cases


def all_cases():
    cases = []
    for rule in RULES:
        cases += threshold_cases(rule.name)
    cases += neighbour_cases()
    cases += [notch_case("notch_under", 0.235, True), notch_case("notch_at", 0.24, False)]
    cases += twin_cases()
    cases += [inductor_case()]
    cases += hand_cases()
    return cases


# drawing

def _insert(layout, cell, case, dx=0.0, dy=0.0):
    """Draw a case shifted by (dx, dy) um; returns its extent."""
    shift = db.DCplxTrans(dx, dy)
    extent = db.DBox()
    drawn = [(case.spec, shape) for shape in case.shapes] + list(case.others)
    for spec, shape in drawn:
        if isinstance(shape[0], tuple):
            shape = db.DPolygon([db.DPoint(x, y) for x, y in shape])
        else:
            shape = db.DBox(*shape)
        shape = shift * shape
        cell.shapes(layout.layer(*spec)).insert(shape)
        extent += shape.bbox()
    return extent


def write(path, case):
    layout = kit.new_layout()
    cell = layout.create_cell(case.name)
    _insert(layout, cell, case)
    layout.write(str(path))
    return path


def write_tiled(path, cases, name="wide_metal_cases"):
    """All cases in one cell, a tile apart; returns the extent of each case by name."""
    layout = kit.new_layout()
    cell = layout.create_cell(name)
    columns = max(1, math.ceil(math.sqrt(len(cases))))
    extents = {}
    for index, case in enumerate(cases):
        extents[case.name] = _insert(layout, cell, case, (index % columns) * TILE, (index // columns) * TILE)
    layout.write(str(path))
    return extents
