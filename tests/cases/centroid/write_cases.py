# the centroid cases: hbt_array_4 layouts (4 junctions of 4 units and a ring of
# dummies) of the placements below, each with its LVS view
# run as: klayout -zz -r tests/cases/centroid/write_cases.py -rd out=FOLDER
import dataclasses
import os
import sys

sys.path.insert(0, os.getcwd())

from designs import muldiv
from turlix import netlist, placement
from turlix.layout import hbt_array, kit

CELL = "hbt_array_4"


def moved(plan, old, new):
    """The unit at site old moved to the dummy site new."""
    sites = list(plan.sites)
    a, b = plan.site(*old), plan.site(*new)
    if a.junction is None or b.junction is not None:
        raise ValueError("a unit moves from an active site to a dummy site")
    sites[a.row * plan.columns + a.column] = dataclasses.replace(a, junction=None, name=b.name)
    sites[b.row * plan.columns + b.column] = dataclasses.replace(b, junction=a.junction, name=a.name)
    return dataclasses.replace(plan, kind=plan.kind + "_moved", sites=tuple(sites))


def swapped(plan, first, second):
    """The units at two active sites swapped."""
    sites = list(plan.sites)
    a, b = plan.site(*first), plan.site(*second)
    sites[a.row * plan.columns + a.column] = dataclasses.replace(a, junction=b.junction, name=b.name)
    sites[b.row * plan.columns + b.column] = dataclasses.replace(b, junction=a.junction, name=a.name)
    return dataclasses.replace(plan, kind=plan.kind + "_swapped", sites=tuple(sites))


def cases():
    design = muldiv.design(4)
    common = placement.common_centroid(design)
    q1 = [(s.row, s.column) for s in common.sites if s.junction == 0]
    q2 = [(s.row, s.column) for s in common.sites if s.junction == 1]
    q3 = [(s.row, s.column) for s in common.sites if s.junction == 2]
    # sites (row, column) from the lower left; row 0 and column 0 are dummies
    assert (1, 1) in q1 and (1, 3) in q3, "the interleave of design(4) changed; pick new sites"
    return design, {
        "common": common,
        "row_major": placement.row_major(design),
        "moved_q1": moved(common, (1, 1), (0, 1)),          # clockwise set moves down
        "moved_q3": moved(common, (1, 3), (0, 3)),          # counter-clockwise set moves down
        "swap_q1_q2": swapped(common, q1[0], q2[0]),        # both clockwise: centroids stay
    }


if __name__ == "__main__" or "out" in globals():
    folder = globals().get("out")
    if not folder:
        print("write_cases: give -rd out=FOLDER", file=sys.stderr)
        sys.exit(1)
    os.makedirs(folder, exist_ok=True)
    design, plans = cases()
    for name, plan in plans.items():
        layout = kit.new_layout()
        top = layout.create_cell(CELL)
        hbt_array.draw_into(top, design, plan)
        layout.write(os.path.join(folder, f"{name}.gds"))
        lines = netlist.lvs_lines(netlist.hbt_array_lines(CELL, design, plan))
        with open(os.path.join(folder, f"{name}.cdl"), "w") as view:
            view.write(f"* {CELL}, case {name}, written by tests/cases/centroid/write_cases.py\n")
            view.write("\n".join(lines) + "\n")
