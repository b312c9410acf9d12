"""Latch-up rule LU.b, measured from the GDS: every point of N+ Activ in the substrate lies
within 20 um of a contacted p+ substrate tie."""

import math
import sys
from dataclasses import dataclass, field

import klayout.db as db
import numpy as np

from turlix.layout import kit
from turlix.rules.gds import LayoutError, checked, flat, read
from turlix.rules.guard import NSD_BLOCK

LIMIT = 20.0

# the farthest point is found to within this, in um
GAP = 0.001

PWELL_BLOCK = (46, 21)

# points times edges held in memory at once
CHUNK = 1 << 21


@dataclass
class Area:
    box: db.DBox
    distance: float
    x: float
    y: float

    def __str__(self):
        return (f"N+ area from ({self.box.left:.3f}, {self.box.bottom:.3f}) to "
                f"({self.box.right:.3f}, {self.box.top:.3f}) um: its point at ({self.x:.3f}, "
                f"{self.y:.3f}) um lies {self.distance:.3f} um from the nearest tie")


@dataclass
class Result:
    cell: str
    ties: int
    areas: list = field(default_factory=list)

    @property
    def worst(self):
        return max(self.areas, key=lambda area: area.distance, default=None)

    @property
    def violations(self):
        return [area for area in self.areas if area.distance > LIMIT]

    @property
    def passed(self):
        return not self.areas or (self.ties > 0 and not self.violations)


# layers

def regions(layout, cell):
    """N+ Activ in the substrate and the contacted p+ ties, as merged regions."""
    activ = flat(layout, cell, kit.ACTIV)
    psd = flat(layout, cell, kit.PSD)
    wells = flat(layout, cell, kit.NWELL) + flat(layout, cell, PWELL_BLOCK)
    nplus = activ - (psd + flat(layout, cell, NSD_BLOCK)) - wells
    ties = (activ & psd) - wells
    return nplus, ties.overlapping(flat(layout, cell, kit.CONT))


def segments(edges, dbu):
    return np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y] for edge in edges],
                    dtype=float).reshape(-1, 4) * dbu


# distances

def distance(points, lines):
    """Distance of every point to the nearest of the segments."""
    start = lines[:, :2]
    vector = lines[:, 2:] - start
    length = (vector ** 2).sum(1)
    result = np.empty(len(points))
    step = max(1, CHUNK // len(lines))
    for first in range(0, len(points), step):
        point = points[first:first + step, None, :]
        along = np.clip(((point - start) * vector).sum(2) / length, 0.0, 1.0)
        offset = point - start - along[..., None] * vector
        result[first:first + step] = np.sqrt((offset ** 2).sum(2).min(1))
    return result


def inside(points, lines):
    """Even-odd test of the points against a polygon given by its edges."""
    result = np.empty(len(points), dtype=bool)
    step = max(1, CHUNK // len(lines))
    low, high = lines[:, 1], lines[:, 3]
    for first in range(0, len(points), step):
        x = points[first:first + step, 0, None]
        y = points[first:first + step, 1, None]
        spans = (low > y) != (high > y)
        with np.errstate(divide="ignore", invalid="ignore"):
            cross = lines[:, 0] + (y - low) * (lines[:, 2] - lines[:, 0]) / (high - low)
        result[first:first + step] = (spans & (cross > x)).sum(1) % 2 == 1
    return result


def farthest(outline, vertices, ties):
    """Point of a polygon farthest from the ties, by branch and bound over boxes.

    The distance is 1-Lipschitz, so a box of half-diagonal r whose centre lies at d holds no
    point beyond d + r. Vertices and box centres inside the polygon give the lower bound.
    N+ and ties never overlap (one is outside pSD, the other inside), so the distance to
    the tie edges is the distance to the ties at every N+ point.
    """
    reach = distance(vertices, ties)
    best = int(np.argmax(reach))
    best, point = reach[best], vertices[best]

    low, high = vertices.min(0), vertices.max(0)
    size = high - low
    side = max(size.min(), math.sqrt(size.prod() / 4096))
    counts = np.maximum(1, np.ceil(size / side)).astype(int)
    half = size / counts / 2
    columns, rows = np.meshgrid(np.arange(counts[0]), np.arange(counts[1]))
    centres = low + (2 * np.stack([columns.ravel(), rows.ravel()], 1) + 1) * half
    corners = np.array([[-1, -1], [1, -1], [-1, 1], [1, 1]])

    while len(centres):
        radius = math.hypot(*half)
        if radius < GAP / 1000:
            raise LayoutError(f"the farthest point near ({point[0]:.3f}, {point[1]:.3f}) um "
                              f"does not converge")
        reach = distance(centres, ties)
        within = inside(centres, outline)
        if within.any():
            index = int(np.argmax(np.where(within, reach, -1.0)))
            if reach[index] > best:
                best, point = reach[index], centres[index]

        # drop boxes that cannot beat the best by the gap, and boxes that miss the polygon
        keep = reach + radius > best + GAP
        keep &= within | (distance(centres, outline) <= radius)
        half = half / 2
        centres = (centres[keep, None, :] + corners * half).reshape(-1, 2)
    return float(best), float(point[0]), float(point[1])


# rule

def check(path, cell_name=None):
    layout, cell = read(path, cell_name)
    dbu = layout.dbu
    nplus, ties = regions(layout, cell)
    result = Result(cell.name, ties.count())
    if result.ties == 0:
        for polygon in nplus.each():
            result.areas.append(Area(polygon.to_dtype(dbu).bbox(), math.inf, math.nan, math.nan))
        return result

    lines = segments(ties.edges().each(), dbu)
    edge_low = np.minimum(lines[:, :2], lines[:, 2:])
    edge_high = np.maximum(lines[:, :2], lines[:, 2:])

    for polygon in nplus.each():
        shape = polygon.to_dtype(dbu)
        outline = segments(db.Region(polygon).edges().each(), dbu)
        vertices = np.array([[point.x, point.y] for point in shape.each_point_hull()])
        low, high = vertices.min(0), vertices.max(0)

        # only tie edges that can be nearest to some point of the area
        centre = (low + high) / 2
        bound = distance(centre[None], lines)[0] + float(np.hypot(*(high - low))) / 2
        gap = np.maximum(0.0, np.maximum(edge_low - high, low - edge_high))
        near = lines[np.hypot(gap[:, 0], gap[:, 1]) <= bound]

        reach, x, y = farthest(outline, vertices, near)
        result.areas.append(Area(shape.bbox(), reach, x, y))
    return result


def main(argv=None):
    result = checked(argv, "latchup", "Latch-up rule LU.b from the GDS.", check)
    if result is None:
        return 2

    if not result.areas:
        print(f"latchup: PASS {result.cell}, no N+ area outside a well")
        return 0
    if result.ties == 0:
        count = len(result.areas)
        print(f"latchup: FAIL {result.cell}, {count} N+ area{'s' if count > 1 else ''} "
              f"and no contacted p+ tie")
        return 1

    for area in sorted(result.violations, key=lambda area: -area.distance):
        print(area)
    worst = result.worst
    verdict = "PASS" if result.passed else "FAIL"
    beyond = f", {len(result.violations)} beyond {LIMIT:.0f} um" if result.violations else ""
    print(f"latchup: {verdict} {result.cell}, worst N+ distance {worst.distance:.3f} um "
          f"at ({worst.x:.3f}, {worst.y:.3f}) um{beyond}")
    return 0 if result.passed else 1


if __name__ == "__main__":
    sys.exit(main())
