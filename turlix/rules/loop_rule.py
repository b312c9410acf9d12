"""Sorting of extracted devices to loop junctions, and the command line of the loop rules."""

import argparse

from turlix import devices, netlist

HBT_MODEL = netlist.KIT_HBT


class ExtractionError(ValueError):
    pass


def unit_emitter_um():
    """we and le of the unit emitter that the layout draws, in um."""
    return tuple(float(value.rstrip("u")) for value in (devices.HBT_WE, devices.HBT_LE))


def assign(items, junction_nets, outside, nets_of, name_of):
    """Sort items to junctions by their (collector, base, emitter) nets.

    Returns junction name to its items, the items of HBTs outside the loop by their
    nets, and an error for every item on the nets of no junction and of no such HBT.
    """
    by_nets = {nets: name for name, nets in junction_nets.items()}
    members = {name: [] for name in junction_nets}
    replicas = {}
    errors = []
    for item in items:
        nets = nets_of(item)
        if nets in by_nets:
            members[by_nets[nets]].append(item)
        elif nets in outside:
            replicas.setdefault(nets, []).append(item)
        else:
            errors.append(f"device {name_of(item)} on collector {nets[0]}, base {nets[1]}, "
                          f"emitter {nets[2]} belongs to no junction")
    return members, replicas, errors


def closing(title, cell, result):
    """The report's failures and its last line."""
    lines = [f"  FAIL: {error}" for error in result.errors]
    return lines + [f"{title} {cell}: {'pass' if result.passed else 'FAIL'}"]


def command(argv, title, input_help, read, judge, report):
    """Parse CELL and the extraction's path, run the rule, print its report; 0 on a pass."""
    parser = argparse.ArgumentParser(description=f"{title} of every loop of a cell, from its extraction")
    parser.add_argument("cell")
    parser.add_argument("extraction", help=input_help)
    args = parser.parse_args(argv)
    try:
        design, junction_nets = netlist.loop_nets(args.cell)
        items = read(args.extraction, args.cell)
    except ValueError as error:
        print(f"{title} {args.cell}: FAIL, {error}")
        return 1
    result = judge(design, junction_nets, items, netlist.outside_hbts(args.cell))
    print(report(args.cell, result))
    return 0 if result.passed else 1
