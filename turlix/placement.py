import math
from dataclasses import dataclass


class PlacementError(ValueError):
    pass


@dataclass(frozen=True)
class Site:
    row: int
    column: int
    junction: int | None
    name: str


@dataclass(frozen=True)
class Placement:
    kind: str
    rows: int
    columns: int
    junctions: tuple
    sites: tuple

    def site(self, row, column):
        return self.sites[row * self.columns + column]

    def units(self, junction):
        return [site for site in self.sites if site.junction == junction]

    def centroid(self, junctions):
        chosen = [site for site in self.sites if site.junction in junctions]
        if not chosen:
            raise PlacementError(f"no units of junctions {list(junctions)!r}; give junction indices from 0")
        return (sum(site.column for site in chosen) / len(chosen),
                sum(site.row for site in chosen) / len(chosen))


def _counts(design):
    names = tuple(junction.name for junction in design.junctions)
    counts = [junction.units for junction in design.junctions]
    if not counts:
        raise PlacementError("design has no junctions to place")
    if len(set(counts)) != 1:
        raise PlacementError(f"interleave needs equal unit counts, got {dict(zip(names, counts))}")
    units = counts[0]
    total = units * len(counts)
    side = math.isqrt(total)
    if side * side != total or side % 2 or side % len(counts):
        raise PlacementError(
            f"{len(counts)} junctions of {units} units do not fill an even square whose side "
            f"is a multiple of the junction count")
    return names, side


def _with_ring(kind, names, side, inner):
    """Surround an inner side x side map of junction indices with a ring of dummies."""
    size = side + 2
    sites = []
    serial = [0] * len(names)
    for row in range(size):
        for column in range(size):
            if 0 < row < size - 1 and 0 < column < size - 1:
                junction = inner[row - 1][column - 1]
                serial[junction] += 1
                name = f"{names[junction]}_{serial[junction]}"
            else:
                junction = None
                name = f"D{row}_{column}"
            sites.append(Site(row, column, junction, name))
    return Placement(kind, size, size, names, tuple(sites))


def common_centroid(design):
    """Point-symmetric interleave: the lower half is the upper half turned by 180 degrees."""
    names, side = _counts(design)
    count = len(names)
    inner = [[None] * side for _ in range(side)]
    for row in range(side // 2):
        for column in range(side):
            junction = (column + 2 * row) % count
            inner[row][column] = junction
            inner[side - 1 - row][side - 1 - column] = junction
    return _with_ring("common_centroid", names, side, inner)


def row_major(design):
    """Reference placement: units in junction order, row by row."""
    names, side = _counts(design)
    units = side * side // len(names)
    inner = [[(row * side + column) // units for column in range(side)] for row in range(side)]
    return _with_ring("row_major", names, side, inner)
