"""Collector currents of an hbt_array cell's merged copy against its unmerged extracted netlist."""

import argparse
import sys

from turlix import merge, netlist
from turlix.bench import merged, spice
from turlix.bench.wrdata import BenchError as TableError, column, read_table

# VBE of the mid-scale currents 20, 10, 20 and 10 uA of Q1 to Q4 on 16 units a junction,
# each junction diode-connected on the extracted hbt_array_16 at tt and 27 C
VBE = {"Q1": 0.6713, "Q2": 0.6529, "Q3": 0.6713, "Q4": 0.6529}
# ngspice's default gmin of 1e-12 S across each junction, and an rshunt on each internal
# node, leak N times as much from N unmerged units as from one merged instance; reltol
# must not stand between the two copies either
OPTIONS = ".options gmin=1e-15 rshunt=1e18 reltol=1e-6 vntol=1e-9 abstol=1e-15"
OUTPUT = "collector.dat"


class ExactnessError(Exception):
    pass


def array_ports(cell):
    """Each junction's (collector, base, emitter) port of the cell, in port order."""
    try:
        _, ports = netlist.loop_nets(cell)
    except ValueError as error:
        raise ExactnessError(str(error)) from None
    if not cell.startswith("hbt_array_"):
        raise ExactnessError(f"{cell} is no hbt_array cell")
    if set(ports) != set(VBE):
        raise ExactnessError(f"{cell} has junctions {' '.join(ports)}, the bench biases {' '.join(VBE)}")
    return ports


def subckt_ports(text, cell):
    """The ports of the cell's .subckt line in a netlist."""
    _, found = merge.statements(text)
    lines = [joined.split() for _, _, joined in found if joined]
    ports = [words[2:] for words in lines if words[0].lower() == ".subckt" and len(words) > 1
             and words[1].lower() == cell.lower()]
    if len(ports) != 1:
        raise ExactnessError(f"the netlist defines .subckt {cell} {len(ports)} times")
    return ports[0]


def deck_lines(cell, ports, title, header, cells):
    """The deck: every collector and base forced to its junction's VBE, every emitter and VSS on ground."""
    junctions = array_ports(cell)
    nodes = {}
    sources = []
    for name, (collector, base, emitter) in junctions.items():
        nodes.update({collector.lower(): collector.lower(), base.lower(): base.lower(), emitter.lower(): "0"})
        sources += [f"vc_{name} {collector.lower()} 0 {VBE[name]}", f"vb_{name} {base.lower()} 0 {VBE[name]}"]
    nodes["vss"] = "0"
    unknown = [port for port in ports if port.lower() not in nodes]
    if unknown or len(ports) != len(nodes):
        raise ExactnessError(f"ports {' '.join(ports)} of {cell} are not the junctions' and VSS")
    pins = [nodes[port.lower()] for port in ports]
    currents = [f"let ic_{name} = -i(vc_{name})" for name in junctions]
    return [
        f"exactness: collector currents of {cell}, {title}",
        f".include {header}",
        f".include {cells}",
        f"xdut {' '.join(pins)} {cell}",
        *sources,
        OPTIONS,
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        "op",
        *currents,
        f"wrdata {OUTPUT} {' '.join(f'ic_{name}' for name in junctions)}",
        ".endc",
        ".end",
    ]


def read_currents(path, names):
    """Each junction's collector current from an op's wrdata file."""
    try:
        table = read_table(path)
        found = {name: column(table, f"ic_{name}") for name in names}
    except TableError as error:
        raise ExactnessError(str(error)) from None
    currents = {}
    for name, values in found.items():
        if len(values) != 1 or values[0] <= 0:
            raise ExactnessError(f"{path}: ic_{name} is {values}, not one positive value")
        currents[name] = values[0]
    return currents


def collector_currents(cell, directory, title, header, cells_text):
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "cells.spice").write_text(cells_text)
    deck = directory / "deck.sp"
    (directory / OUTPUT).unlink(missing_ok=True)
    ports = subckt_ports(cells_text, cell)
    deck.write_text("\n".join(deck_lines(cell, ports, title, header.resolve(), "cells.spice")) + "\n")
    try:
        spice.run(deck)
    except spice.SimulationError as error:
        raise ExactnessError(str(error)) from None
    return read_currents(directory / OUTPUT, array_ports(cell))


def worst_error(merged_currents, unmerged_currents):
    """The junction with the greatest |I(merged) - I(unmerged)| / I(unmerged), and that share in percent."""
    if not unmerged_currents or set(merged_currents) != set(unmerged_currents):
        raise ExactnessError(f"junctions {' '.join(merged_currents)} merged against "
                             f"{' '.join(unmerged_currents)} unmerged")
    errors = {}
    for name, unmerged_current in unmerged_currents.items():
        if not unmerged_current > 0:
            raise ExactnessError(f"{name}: unmerged current {unmerged_current} is not positive")
        errors[name] = 100 * abs(merged_currents[name] - unmerged_current) / unmerged_current
    name = max(errors, key=errors.get)
    return name, errors[name]


def figure_line(error_pct):
    # ten digits, so that a share just past the row's limit is never rounded onto it
    return f"error_pct = {error_pct:.9e}"


def main(argv=None):
    parser = argparse.ArgumentParser(description="merged copy of an hbt_array cell against its extracted netlist")
    parser.add_argument("cell")
    args = parser.parse_args(argv)
    try:
        header_path, netlist_path, directory = merged.environment()
        if merged.header_draws(merged.read_header(header_path)) != merge.KIT_DRAWS:
            raise ExactnessError("the header selects mismatch models; the exactness check compares nominal copies")
        text = merge.read(netlist_path)
        copy = merge.merge(text, merge.KIT_DRAWS)
        (directory / "merge.txt").write_text(copy.report() + "\n")
        plain = collector_currents(args.cell, directory / "unmerged", "unmerged", header_path, text)
        joined = collector_currents(args.cell, directory / "merged", "merged", header_path, copy.text)
        name, error = worst_error(joined, plain)
    except (ExactnessError, merged.BenchError, merge.MergeError) as error:
        print(f"exactness: {error}", file=sys.stderr)
        return 1
    spice.record_cpu(directory)
    for junction in plain:
        print(f"{junction}: Ic {joined[junction] * 1e6:.9f} uA merged, {plain[junction] * 1e6:.9f} uA unmerged",
              file=sys.stderr)
    print(f"worst junction {name}, {len(copy.merged)} merged instances, {len(copy.dummies)} dummies left out",
          file=sys.stderr)
    print(figure_line(error))
    return 0


if __name__ == "__main__":
    sys.exit(main())
