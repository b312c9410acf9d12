"""Eqn. 5 of "Translinear circuits: a proposed classification", Ix·Iy = λ·Iz·Iu, with the
junction areas that the kit deck extracts from the layout."""

import argparse
import math
import pathlib
import sys

from turlix import netlist
from turlix.bench.dc import FULL_SCALE, GRID, UNIT, check_current, grid_level
from turlix.bench.wrdata import BenchError, column, read_table
from turlix.rst import simple_table
from turlix.rules import area_factor

# the collector current that each muldiv junction carries, as the transfer bench names it
MULDIV_CURRENTS = {"Q1": "i(vmx)", "Q2": "i(vmy)", "Q3": "i(vz)", "Q4": "i(vmu)"}
MULDIV_OUTPUT = "Q3"


class ReferenceError(ValueError):
    pass


def loop_factor(loop, areas):
    """λ of eqn. 6: the clockwise areas' product over the counter-clockwise one."""
    clockwise = math.prod(areas[name] for name in loop.clockwise)
    counter = math.prod(areas[name] for name in loop.counter_clockwise)
    return clockwise / counter


def output_current(loop, currents, areas, output):
    """The collector current of junction output that closes the loop.

    The clockwise and counter-clockwise products of I/A are equal (eqn. 5 with each
    junction's saturation current in proportion to its area); currents gives every
    other junction of the loop.
    """
    members = loop.clockwise + loop.counter_clockwise
    if output not in members:
        raise ReferenceError(f"junction {output} is not in loop {loop.name}")
    missing = [name for name in members if name != output and name not in currents]
    if missing:
        raise ReferenceError(f"no current given for {', '.join(missing)}")
    for name in members:
        if areas.get(name, 0) <= 0:
            raise ReferenceError(f"junction {name} has no area")
        if name != output and currents[name] <= 0:
            raise ReferenceError(f"junction {name} carries {currents[name]:.6g} A; the loop needs every current positive")
    same, other = ((loop.clockwise, loop.counter_clockwise) if output in loop.clockwise
                   else (loop.counter_clockwise, loop.clockwise))
    product_same = math.prod(currents[name] / areas[name] for name in same if name != output)
    product_other = math.prod(currents[name] / areas[name] for name in other)
    return areas[output] * product_other / product_same


def muldiv_iz(design, areas, ix, iy, iu):
    loop = design.loops[0]
    return output_current(loop, {"Q1": ix, "Q2": iy, "Q4": iu}, areas, MULDIV_OUTPUT)


def extracted_areas(cell, path):
    """The loop description of a cell and each junction's unit emitters in the kit deck's
    extraction of its layout."""
    design, junction_nets = netlist.loop_nets(cell)
    devices = area_factor.read_extracted(path)
    units, _, errors = area_factor.count_units(junction_nets, devices, netlist.outside_hbts(cell))
    if errors:
        raise ReferenceError(f"{path}: " + "; ".join(errors))
    return design, units


# against a transistor-level run

def residuals(design, areas, table):
    """(Ix, Iy) grid level to (simulated Iz, reference Iz, residual in percent of full scale).

    The reference takes the input currents that the run measured at its pins.
    """
    try:
        ix, iy, iu, iz = (column(table, MULDIV_CURRENTS[name]) for name in ("Q1", "Q2", "Q4", "Q3"))
    except BenchError as error:
        raise ReferenceError(str(error)) from None
    found = {}
    for x, y, u, z in zip(ix, iy, iu, iz):
        try:
            key = (grid_level(x), grid_level(y))
            check_current([u], UNIT, "Iu")
        except BenchError as error:
            raise ReferenceError(str(error)) from None
        if key in found:
            raise ReferenceError(f"grid point Ix {key[0] * 1e6:g} uA, Iy {key[1] * 1e6:g} uA appears twice")
        predicted = muldiv_iz(design, areas, x, y, u)
        found[key] = (z, predicted, 100 * (z - predicted) / FULL_SCALE)
    if len(found) != len(GRID) ** 2:
        raise ReferenceError(f"{len(found)} grid points where {len(GRID) ** 2} were expected")
    return found


def residual_table(runs):
    """An RST table of the residual a grid point (rows) and a run (columns); runs maps a
    column title to its residuals."""
    titles = list(runs)
    header = ["Ix (µA)", "Iy (µA)", "reference Iz (µA)"] + [f"{title} (% FS)" for title in titles]
    rows = []
    for x in GRID:
        for y in GRID:
            predicted = next(iter(runs.values()))[(x, y)][1]
            rows.append([f"{x * 1e6:g}", f"{y * 1e6:g}", f"{predicted * 1e6:.4g}"]
                        + [f"{runs[title][(x, y)][2]:+.4f}" for title in titles])
    worst = ["worst", "", ""] + [f"{max(abs(r[2]) for r in runs[title].values()):.4f}" for title in titles]
    return simple_table(header, rows + [worst])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the reference model of a loop cell from its extracted areas")
    parser.add_argument("cell")
    parser.add_argument("extracted", help="the kit deck's extracted netlist, run with --no_simplify")
    parser.add_argument("--transfer", action="append", default=[], metavar="TITLE=FILE",
                        help="a transfer bench's transfer.dat to compare, as a column title and its file")
    parser.add_argument("-o", "--output", help="also write the residual table here, as an RST fragment")
    args = parser.parse_args(argv)
    try:
        design, areas = extracted_areas(args.cell, args.extracted)
        loop = design.loops[0]
        print(f"reference of {args.cell}: units {', '.join(f'{n} {areas[n]}' for n in areas)}, "
              f"lambda = {loop_factor(loop, areas):.6g}")
        runs = {}
        for entry in args.transfer:
            title, separator, path = entry.partition("=")
            if not separator or not title or not path:
                raise ReferenceError(f"--transfer {entry!r} is not TITLE=FILE")
            try:
                table = read_table(path)
            except BenchError as error:
                raise ReferenceError(str(error)) from None
            runs[title] = residuals(design, areas, table)
    except (ReferenceError, area_factor.ExtractionError) as error:
        print(f"reference {args.cell}: FAIL, {error}")
        return 1
    if runs:
        table = residual_table(runs)
        print(table)
        if args.output:
            path = pathlib.Path(args.output)
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(f".. residual of {args.cell} against the reference model, written by turlix.reference "
                            f"from {', '.join(args.transfer)}\n\n{table}\n")
    else:
        print("Iz (uA) at Iu = 10 uA, Ix down and Iy across: " + "  ".join(f"{y * 1e6:g}" for y in GRID))
        for x in GRID:
            print(f"  {x * 1e6:4g}  " + "  ".join(f"{muldiv_iz(design, areas, x, y, UNIT) * 1e6:8.4f}" for y in GRID))
    return 0


if __name__ == "__main__":
    sys.exit(main())
