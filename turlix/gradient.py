"""Mid-scale Iz of muldiv under a linear gradient of the HBTs' saturation current, for the
compiled and the row-major placement, on the merged copy of the extracted netlist."""

import argparse
import dataclasses
import os
import pathlib
import re
import sys
import time

from turlix import merge, netlist, reference
from turlix.bench import loopsign, merged, spice
from turlix.bench.dc import MID, UNIT
from turlix.bench.wrdata import BenchError, one_positive
from turlix.rules import centroid, loop_rule

# 1 % of Is per 100 um, along x and along y together
SLOPE_PER_UM = (1e-4, 1e-4)

KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HBT_CARD = KIT_MODELS / "sg13g2_hbt_mod.lib"

# how the junctions are written: one merged instance each, or every unit on its own line
MERGED = "merged"
UNITS = "units"

# the two forms solve the same DC circuit, and what parts them is the solver's spread and
# the leakage of gmin and rshunt, which n units have n times over
FORMS_TOLERANCE = 1e-4


class GradientError(ValueError):
    pass


# the kit's subcircuit

def kit_elements(path=HBT_CARD, subckt=netlist.KIT_HBT):
    """Name and own m of every element of the kit's npn13G2 subcircuit. The m of an
    instance multiplies each of them, so altering all of them scales the instance."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GradientError(f"no HBT model file {path}")
    inside = False
    found = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words or words[0].startswith(("*", "+")):
            continue
        card = words[0].lower()
        if card == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if card == ".ends":
            if inside:
                break
            continue
        if not inside or card.startswith("."):
            continue
        own = re.search(r"(?:^|\s)m\s*=\s*(\S+)", line, re.IGNORECASE)
        try:
            value = float(own.group(1)) if own else 1.0
        except ValueError:
            raise GradientError(f"{path}: {words[0]} of .subckt {subckt} has m = {own.group(1)}, "
                                f"not a number") from None
        found.append((words[0], value))
    if not found:
        raise GradientError(f"{path}: no element in .subckt {subckt}")
    return found


def element_paths(instance, elements):
    """ngspice's name of each element of a kit HBT instance of the bench's xdut, with its own m."""
    return [(f"{name[0].lower()}.xdut.{instance.lower()}.{name.lower()}", own) for name, own in elements]


# unit positions from the kit deck's database

def unit_factor(position, centre, slope=SLOPE_PER_UM):
    """1 + g.r: the unit's saturation current against the array centre's."""
    return 1 + slope[0] * (position[0] - centre[0]) + slope[1] * (position[1] - centre[1])


def junction_positions(design, junction_nets, windows, outside=None):
    """Each junction's unit positions (area-weighted window centroid a device, in um)."""
    devices = {}
    for window in windows:
        devices.setdefault((window.device, window.nets), []).append(window)
    units = [(name, nets, centroid.centroid(found)) for (name, nets), found in devices.items()]
    members, _, errors = loop_rule.assign(units, junction_nets, dict(outside or {}),
                                          lambda unit: unit[1], lambda unit: unit[0])
    for junction in design.junctions:
        if not members[junction.name]:
            errors.append(f"junction {junction.name} has no unit")
    if errors:
        raise GradientError("; ".join(errors))
    return {name: sorted((float(x), float(y)) for _, _, (x, y) in chosen) for name, chosen in members.items()}


def array_centre(positions):
    every = [point for points in positions.values() for point in points]
    return (sum(x for x, _ in every) / len(every), sum(y for _, y in every) / len(every))


def junction_factors(positions, slope=SLOPE_PER_UM):
    """Each junction's unit factors, against the centre of the loop's units."""
    centre = array_centre(positions)
    return {name: [unit_factor(point, centre, slope) for point in points] for name, points in positions.items()}


def junction_areas(factors):
    """Each junction's area under the gradient, in units: the sum of its units' factors."""
    return {name: sum(values) for name, values in factors.items()}


def predicted_shift_pct(design, factors):
    """The Iz shift in percent that eqn. 5 gives when each junction's area is the sum of
    its units' factors."""
    counts = {name: len(values) for name, values in factors.items()}
    plain = reference.muldiv_iz(design, counts, *MID, UNIT)
    moved = reference.muldiv_iz(design, junction_areas(factors), *MID, UNIT)
    return 100 * (moved - plain) / plain


def read_positions(cell, lvsdb):
    design, junction_nets = netlist.loop_nets(cell)
    try:
        windows = centroid.read_windows(lvsdb, cell)
    except loop_rule.ExtractionError as error:
        raise GradientError(str(error)) from None
    return junction_positions(design, junction_nets, windows, netlist.outside_hbts(cell))


def read_netlist(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise GradientError(f"no extracted netlist {path}")
    return path.read_text()


# the scaled instances

@dataclasses.dataclass(frozen=True)
class Scaling:
    instance: str
    junction: str
    plain: float   # m without the gradient
    moved: float   # m under the gradient


def merged_scalings(text, factors):
    """The merged copy of an extracted netlist and the m of each junction's instance:
    its unit count without the gradient and the sum of its units' factors under it.

    Every unit of a junction sits on the junction's own three nets, because Magic gives
    the HBT wires no resistance. A unit's collector current is then f_i times that of a
    plain unit at the same terminal voltages, and the junction's is sum(f_i) times it, so
    one instance with m = sum(f_i) has the same DC solution as the units apart. A junction
    on several pieces of a net fails, because each piece would need its own units' factors.
    """
    try:
        result = merge.merge(text, merge.KIT_DRAWS, self_heating=merge.BENCH_SELF_HEATING)
    except merge.MergeError as error:
        raise GradientError(str(error)) from None
    by_junction = {}
    for item in result.merged:
        by_junction.setdefault(item.junction, []).append(item)
    scalings = []
    for junction, values in factors.items():
        items = by_junction.pop(junction, [])
        if len(items) != 1:
            raise GradientError(f"junction {junction} merges to {len(items)} instances, not one; units on "
                                f"pieces of a net would need the positions device by device")
        if items[0].count != len(values):
            raise GradientError(f"junction {junction} has {items[0].count} units in the netlist and "
                                f"{len(values)} in the layout's database")
        scalings.append(Scaling(items[0].name, junction, items[0].count, sum(values)))
    if by_junction:
        raise GradientError(f"the netlist has junctions {', '.join(sorted(by_junction))} that the layout's "
                            f"database does not")
    return result.text, scalings


def unit_scalings(text, cell, factors):
    """Every loop unit of an extracted netlist with its own factor as m under the gradient.

    Every unit of a junction sits on the junction's own three nets in Magic's
    extraction, so the junction's factors may go to its units in any order. A unit on
    any other net fails, because its position would then matter.
    """
    _, junction_nets = netlist.loop_nets(cell)
    by_nets = {tuple(net.lower() for net in nets): name for name, nets in junction_nets.items()}
    outside = {tuple(net.lower() for net in nets) for nets in netlist.outside_hbts(cell)}
    lines = loopsign.logical_lines(text)
    try:
        start, end = loopsign.subckt_span(lines, cell)
    except loopsign.LoopSignError as error:
        raise GradientError(str(error)) from None
    left = {name: list(values) for name, values in factors.items()}
    scalings = []
    for line in lines[start + 1:end]:
        words = line.split()
        if words and words[0].lower() == ".subckt":
            raise GradientError(f".subckt {cell} holds another .subckt; the extraction is not flat")
        if not merge.is_kit_hbt(words):
            continue
        try:
            unit = merge.read_unit(words, words[0])
        except merge.MergeError as error:
            raise GradientError(str(error)) from None
        terminals = tuple(net.lower() for net in unit.nets[:3])
        if len(set(net.lower() for net in unit.nets)) == 1 or terminals in outside:
            continue
        if terminals not in by_nets:
            raise GradientError(f"{unit.name} on collector {unit.nets[0]}, base {unit.nets[1]}, emitter "
                                f"{unit.nets[2]} belongs to no junction; units on pieces of a net would "
                                f"need the positions device by device")
        if unit.count != 1:
            raise GradientError(f"{unit.name} carries m = {unit.count}; the per-unit copy needs one unit a line")
        junction = by_nets[terminals]
        if not left[junction]:
            raise GradientError(f"junction {junction} has more units in the netlist than in the layout's database")
        scalings.append(Scaling(unit.name, junction, 1.0, left[junction].pop(0)))
    short = {name: len(values) for name, values in left.items() if values}
    if short:
        raise GradientError(f"the netlist has fewer units than the layout's database: {short} left over")
    if not merge.BENCH_SELF_HEATING:
        # as in the merged copy, whose loop instances have the self-heating off
        try:
            text = merge.self_heating_off(text, [scaling.instance for scaling in scalings])
        except merge.MergeError as error:
            raise GradientError(str(error)) from None
    return text, scalings


# the operating points

def alter_lines(scalings, elements, moved):
    lines = []
    for scaling in scalings:
        value = scaling.moved if moved else scaling.plain
        lines += [f"alter @{path}[m]={value * own:.12g}" for path, own in element_paths(scaling.instance, elements)]
    return lines


def deck_lines(header, cells, cell, scalings, elements):
    """Two operating points of one copy in one session: every scaled instance at its
    plain m, then at its m under the gradient.

    The second op reuses the first one's solution as its start: in the CI run of 3e7b8ab
    the row-major copy with a base source on every unit did not converge from scratch
    (gmin stepping, source stepping and the transient op all failed after a NaN in the
    HBT self-heating limiter), and in one session it converged in the same iterations as
    the first op.
    """
    return [
        f"gradient: mid-scale output of {cell}",
        f".include {header}",
        f".include {cells}",
        *loopsign.bench_lines(*MID, cell),
        # with the default vntol of 1 uV one op of the extracted muldiv stopped 4e-6 of Iz
        # away from where the others settled, which is 500 times the compiled placement's shift
        ".options reltol=1e-6 vntol=1e-9",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        *alter_lines(scalings, elements, moved=False),
        "op",
        "wrdata plain.dat i(vz)",
        *alter_lines(scalings, elements, moved=True),
        "op",
        "wrdata moved.dat i(vz)",
        ".endc",
        ".end",
    ]


def read_iz(path):
    try:
        return one_positive(path, "i(vz)")
    except BenchError as error:
        raise GradientError(str(error)) from None


def operating_points(directory, header, cells_text, cell, scalings, elements):
    """Iz of one copy with its instances at their plain m and under the gradient."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "cells.spice").write_text(cells_text)
    deck = directory / "deck.sp"
    deck.write_text("\n".join(deck_lines(header, "cells.spice", cell, scalings, elements)) + "\n")
    try:
        spice.run(deck)
    except spice.SimulationError as error:
        raise GradientError(str(error)) from None
    return read_iz(directory / "plain.dat"), read_iz(directory / "moved.dat")


@dataclasses.dataclass(frozen=True)
class Shift:
    cell: str
    plain: float           # Iz at the plain areas
    moved: float           # Iz under the gradient
    predicted_pct: float   # eqn. 5 with each junction's summed factors
    areas: dict = None     # each junction's m under the gradient

    @property
    def pct(self):
        return 100 * (self.moved - self.plain) / self.plain


def measure(directory, header, text, subckt, cell, positions, form=MERGED, slope=SLOPE_PER_UM, elements=None):
    """Iz at mid-scale without and under the gradient, in the same copy, so that both
    operating points solve the same circuit. text is an extracted netlist of subckt, and
    positions are those of the placement cell."""
    design, _ = netlist.loop_nets(cell)
    factors = junction_factors(positions, slope)
    if form == MERGED:
        copy, scalings = merged_scalings(text, factors)
    elif form == UNITS:
        copy, scalings = unit_scalings(text, subckt, factors)
    else:
        raise GradientError(f"form {form!r} is neither {MERGED} nor {UNITS}")
    plain, moved = operating_points(pathlib.Path(directory) / cell, header, copy, subckt, scalings,
                                    elements or kit_elements())
    return Shift(cell, plain, moved, predicted_shift_pct(design, factors), junction_areas(factors))


# the figures

def report(compiled, reference_shift):
    """The figures: both shifts, signed and as magnitudes, the reference model's
    prediction for the row-major placement, and their ratio."""
    figures = {
        "shift_pct": abs(compiled.pct),
        "reference_shift_pct": abs(reference_shift.pct),
        "signed_shift_pct": compiled.pct,
        "reference_signed_shift_pct": reference_shift.pct,
        "predicted_shift_pct": compiled.predicted_pct,
        "reference_predicted_shift_pct": reference_shift.predicted_pct,
    }
    if reference_shift.predicted_pct == 0:
        raise GradientError("the reference model predicts no shift for the row-major placement")
    figures["reference_agreement"] = reference_shift.pct / reference_shift.predicted_pct
    return figures


def forms_difference(merged_figures, unit_figures):
    """The greater difference between the two forms' signed shifts, over the per-unit
    row-major shift."""
    scale = abs(unit_figures["reference_signed_shift_pct"])
    if scale == 0:
        raise GradientError("the per-unit copy of the row-major placement does not move")
    return max(abs(merged_figures[name] - unit_figures[name]) / scale
               for name in ("signed_shift_pct", "reference_signed_shift_pct"))


def figures_of(form, directory, header, placements):
    """The figures of one form. placements maps compiled and reference to the placement's
    cell, the netlist, the subckt that the netlist holds and the placement's database."""
    inputs = {placement: (cell, read_netlist(path), subckt, read_positions(cell, lvsdb))
              for placement, (cell, path, subckt, lvsdb) in placements.items()}
    elements = kit_elements()
    shifts = {}
    for placement, (cell, text, subckt, positions) in inputs.items():
        shift = measure(directory, header, text, subckt, cell, positions, form, elements=elements)
        print(f"{placement} placement ({cell}, {form}): Iz {shift.plain * 1e6:.9g} uA, under the gradient "
              f"{shift.moved * 1e6:.9g} uA, shift {shift.pct:+.7f} %, eqn. 5 {shift.predicted_pct:+.7f} %, "
              f"areas {', '.join(f'{name} {area:.12g}' for name, area in shift.areas.items())}", file=sys.stderr)
        shifts[placement] = shift
    return report(shifts["compiled"], shifts["reference"])


def main(argv=None):
    parser = argparse.ArgumentParser(description="the gradient bench of muldiv, run by signoff at a corner")
    parser.add_argument("--compiled-lvsdb", default="build/lvs/muldiv/muldiv.lvsdb")
    parser.add_argument("--reference-lvsdb", default="build/lvs/muldiv_row_major/muldiv_row_major.lvsdb")
    parser.add_argument("--per-unit", action="store_true",
                        help="every unit on its own line with its own factor, in place of the merged copy")
    parser.add_argument("--forms", action="store_true",
                        help="both forms, and fail where their shifts differ by more than "
                             f"{FORMS_TOLERANCE:g} of the row-major shift")
    parser.add_argument("--reference-netlist",
                        help="the row-major placement's own extraction for the per-unit form; "
                             "default: the netlist of $SIGNOFF_NETLIST")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        compiled_path = os.environ["SIGNOFF_NETLIST"]
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"gradient: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    forms = [MERGED, UNITS] if args.forms else [UNITS] if args.per_unit else [MERGED]
    started = time.monotonic()
    try:
        try:
            if merged.header_draws(merged.read_header(header)) != merge.KIT_DRAWS:
                raise GradientError("the header selects mismatch models; the gradient bench runs nominal copies")
        except merged.BenchError as error:
            raise GradientError(str(error)) from None
        results = {}
        for form in forms:
            # Both placements run on the extraction of muldiv unless the per-unit form is
            # given the row-major one. At DC the capacitors are open and Magic gives the HBT
            # wires no resistance, so the two extractions differ in nothing that an operating
            # point sees, and a placement enters through its junctions' sums of factors alone.
            if form == UNITS and args.reference_netlist:
                reference_netlist = (args.reference_netlist, "muldiv_row_major")
            else:
                reference_netlist = (compiled_path, "muldiv")
            placements = {"compiled": ("muldiv", compiled_path, "muldiv", args.compiled_lvsdb),
                          "reference": ("muldiv_row_major", *reference_netlist, args.reference_lvsdb)}
            folder = directory / form if len(forms) > 1 else directory
            results[form] = figures_of(form, folder, header, placements)
        difference = forms_difference(results[MERGED], results[UNITS]) if args.forms else None
    except GradientError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print(f"gradient: {4 * len(results)} operating points in {time.monotonic() - started:.0f} s", file=sys.stderr)
    spice.record_cpu(directory)
    for form, figures in results.items():
        prefix = f"{form}." if len(results) > 1 else ""
        for name, value in figures.items():
            print(f"{prefix}{name} = {value:.6g}")
    if difference is not None:
        print(f"forms_difference = {difference:.3g}")
        if difference > FORMS_TOLERANCE:
            print(f"gradient: the forms differ by {difference:.3g} of the row-major shift, more than "
                  f"{FORMS_TOLERANCE:g}", file=sys.stderr)
            return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
