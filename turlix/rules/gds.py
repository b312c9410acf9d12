"""Reading a cell and its merged layers from a GDS file."""

import argparse
import os

import klayout.db as db


class LayoutError(Exception):
    pass


def read(path, cell_name=None):
    if not os.path.isfile(path):
        raise LayoutError(f"cannot read {path}: no such file")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as error:
        raise LayoutError(f"cannot read {path}: {error}") from None
    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutError(f"{path} has no cell named {cell_name}")
        return layout, cell
    tops = layout.top_cells()
    if not tops:
        raise LayoutError(f"{path} has no top cell")
    if len(tops) == 1:
        return layout, tops[0]

    # several top cells: take the one named after the file (build/gds/CELL.gds)
    stem = os.path.splitext(os.path.basename(path))[0]
    for top in tops:
        if top.name == stem:
            return layout, top
    names = ", ".join(sorted(top.name for top in tops))
    raise LayoutError(f"{path} has several top cells ({names}); name one with --cell")


def flat(layout, cell, spec):
    index = layout.find_layer(spec[0], spec[1])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def checked(argv, name, description, check):
    """Parse a GDS path and --cell and run check on them; returns the result, or None
    after printing why the check can't run."""
    parser = argparse.ArgumentParser(prog=f"python3 -m turlix.rules.{name.replace('-', '_')}",
                                     description=description)
    parser.add_argument("gds")
    parser.add_argument("--cell")
    args = parser.parse_args(argv)
    try:
        return check(args.gds, args.cell)
    except LayoutError as error:
        print(f"{name}: {error}")
        print(f"{name}: FAIL")
        return None
