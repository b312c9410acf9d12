"""Common centroid of every loop of a cell, from the emitter windows of the kit deck's
LVS database."""

import dataclasses
import fractions
import pathlib
import sys

import klayout.db as db

from turlix.rules import loop_rule

GRID_UM = fractions.Fraction(5, 1000)
HBT_MODEL = loop_rule.HBT_MODEL
ExtractionError = loop_rule.ExtractionError


@dataclasses.dataclass(frozen=True)
class Window:
    device: str
    nets: tuple               # collector, base, emitter
    area: fractions.Fraction  # um2
    x: fractions.Fraction     # centroid, um
    y: fractions.Fraction


def _polygon_moments(points, dbu):
    """Area and first moments of a simple polygon (shoelace), in um."""
    twice_area = moment_x = moment_y = 0
    count = len(points)
    for index in range(count):
        x0, y0 = points[index]
        x1, y1 = points[(index + 1) % count]
        cross = x0 * y1 - x1 * y0
        twice_area += cross
        moment_x += (x0 + x1) * cross
        moment_y += (y0 + y1) * cross
    if twice_area == 0:
        raise ExtractionError("an emitter window of no area")
    area = fractions.Fraction(twice_area, 2)
    scale = fractions.Fraction(dbu).limit_denominator(10**9)
    return (abs(area) * scale * scale,
            fractions.Fraction(moment_x, 3 * twice_area) * scale,
            fractions.Fraction(moment_y, 3 * twice_area) * scale)


def read_windows(path, cell):
    """The emitter windows of every npn13G2 device of the cell in a KLayout LVS database."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractionError(f"no LVS database {path}")
    lvs = db.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise ExtractionError(f"{path.name} can't be read: {error}") from None
    extracted = lvs.netlist()
    circuit = extracted.circuit_by_name(cell) if extracted else None
    if circuit is None:
        raise ExtractionError(f"{path.name} has no circuit {cell}")
    dbu = lvs.internal_layout().dbu
    windows = []
    for device in circuit.each_device():
        kind = device.device_class()
        if kind.name != HBT_MODEL:
            continue
        nets = []
        for terminal in ("C", "B", "E"):
            net = device.net_for_terminal(kind.terminal_id(terminal))
            if net is None:
                raise ExtractionError(f"device {device.expanded_name()} has no {terminal} net")
            nets.append(net.expanded_name())
        emitter = kind.terminal_id("E")
        shapes = None
        for ref in device.net_for_terminal(emitter).each_terminal():
            if ref.device().id() == device.id() and ref.terminal_id() == emitter:
                shapes = lvs.shapes_of_terminal(ref)
        polygons = [polygon for region in (shapes or {}).values() for polygon in region.each()]
        if not polygons:
            raise ExtractionError(f"device {device.expanded_name()} has no emitter window")
        for polygon in polygons:
            if polygon.holes():
                raise ExtractionError(f"device {device.expanded_name()}: an emitter window with a hole")
            points = [(point.x, point.y) for point in polygon.each_point_hull()]
            area, x, y = _polygon_moments(points, dbu)
            windows.append(Window(device.expanded_name(), tuple(nets), area, x, y))
    return windows


def centroid(windows):
    area = sum(window.area for window in windows)
    return (sum(window.area * window.x for window in windows) / area,
            sum(window.area * window.y for window in windows) / area)


@dataclasses.dataclass
class Result:
    centroids: dict       # junction name to (x, y) in um
    loops: dict           # loop name to (clockwise (x, y), counter-clockwise (x, y), distance in um)
    replicas: dict        # (collector, base, emitter) to window count
    errors: list

    @property
    def passed(self):
        return not self.errors


def judge(design, junction_nets, windows, outside=None, grid=GRID_UM):
    """Area-weighted window centroids a junction and, for each loop, the distance between
    its clockwise and counter-clockwise sets, which must not pass one grid step."""
    members, found, errors = loop_rule.assign(windows, junction_nets, dict(outside or {}),
                                              lambda window: window.nets, lambda window: window.device)
    replicas = {nets: len(chosen) for nets, chosen in found.items()}
    for name, chosen in members.items():
        if not chosen:
            errors.append(f"junction {name} has no emitter window")
    centroids = {name: centroid(chosen) for name, chosen in members.items() if chosen}
    loops = {}
    for loop in design.loops:
        if any(not members[name] for name in loop.clockwise + loop.counter_clockwise):
            continue
        clockwise = centroid([w for name in loop.clockwise for w in members[name]])
        counter = centroid([w for name in loop.counter_clockwise for w in members[name]])
        squared = (clockwise[0] - counter[0]) ** 2 + (clockwise[1] - counter[1]) ** 2
        distance = float(squared) ** 0.5
        loops[loop.name] = (clockwise, counter, distance)
        if squared > grid * grid:
            errors.append(f"loop {loop.name}: clockwise centroid {_point(clockwise)} and counter-clockwise "
                          f"{_point(counter)} are {distance * 1000:.1f} nm apart, above {float(grid) * 1000:g} nm")
    return Result(centroids, loops, replicas, errors)


def _point(point):
    return f"({float(point[0]):.4f}, {float(point[1]):.4f}) um"


def report(cell, result):
    lines = [f"common centroid of {cell}:"]
    for name, point in result.centroids.items():
        lines.append(f"  junction {name}: {_point(point)}")
    for terminals, count in result.replicas.items():
        lines.append(f"  outside the loop, on {'/'.join(terminals)}: {count} emitter windows")
    for name, (clockwise, counter, distance) in result.loops.items():
        lines.append(f"  loop {name}: clockwise {_point(clockwise)}, counter-clockwise {_point(counter)}, "
                     f"{distance * 1000:.3f} nm apart")
    return "\n".join(lines + loop_rule.closing("common centroid", cell, result))


def main(argv=None):
    return loop_rule.command(argv, "common centroid", "the kit deck's LVS database, run with --no_simplify",
                             read_windows, judge, report)


if __name__ == "__main__":
    sys.exit(main())
