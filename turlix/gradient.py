"""Mid-scale Iz of muldiv under a linear gradient of the HBTs' saturation current, on the
extracted netlists of the compiled and the row-major placement."""

import argparse
import dataclasses
import math
import os
import pathlib
import re
import sys
import time

from turlix import merge, netlist, reference
from turlix.bench import loopsign, spice
from turlix.bench.dc import MID, UNIT
from turlix.bench.wrdata import BenchError, one_positive
from turlix.devices import thermal_voltage
from turlix.rules import centroid, loop_rule

# 1 % of Is per 100 um, along x and along y together
SLOPE_PER_UM = (1e-4, 1e-4)

HBT_MODEL = netlist.KIT_HBT.lower()
KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HBT_CARD = KIT_MODELS / "sg13g2_hbt_mod.lib"
SOURCE_PREFIX = "Vgradient_"
NODE_PREFIX = "gradient_"


class GradientError(ValueError):
    pass


# the unit's source

@dataclasses.dataclass(frozen=True)
class Emission:
    nf: float
    tnf: float
    tnom: float

    def at(self, temp_c):
        """VBIC's forward emission coefficient at a temperature."""
        return self.nf * (1 + self.tnf * (temp_c - self.tnom))


def read_emission(path=HBT_CARD, subckt=netlist.KIT_HBT):
    """nf, tnf and tnom of the kit's VBIC card inside .subckt npn13G2."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GradientError(f"no HBT model file {path}")
    inside = False
    found = {}
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == subckt
            continue
        if words[0].lower() == ".ends":
            if inside:
                break
            continue
        match = re.fullmatch(r"\+\s*(nf|tnf|tnom)\s*=\s*([-+0-9.eE]+)\s*", line.strip())
        if inside and match:
            if match.group(1) in found:
                raise GradientError(f"{path}: {match.group(1)} is given twice in .subckt {subckt}")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in ("nf", "tnf", "tnom") if name not in found]
    if missing:
        raise GradientError(f"{path}: .subckt {subckt} gives no {', '.join(missing)}")
    return Emission(found["nf"], found["tnf"], found["tnom"])


def unit_factor(position, centre, slope=SLOPE_PER_UM):
    """1 + g.r: the unit's saturation current against the array centre's."""
    return 1 + slope[0] * (position[0] - centre[0]) + slope[1] * (position[1] - centre[1])


def source_volts(factor, temp_c, emission):
    """The series base source, written from the base net to the unit's base, that raises
    the unit's VBE by n.VT.ln(factor), so that its collector current at a given
    VBE grows by factor, as if its saturation current did."""
    if factor <= 0:
        raise GradientError(f"an Is factor of {factor:g} is not positive; the gradient is too steep for the array")
    return -emission.at(temp_c) * thermal_voltage(temp_c) * math.log(factor)


# unit positions from the kit deck's database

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


def predicted_shift_pct(design, factors):
    """The Iz shift in percent that eqn. 5 gives when each junction's area is the sum of
    its units' factors."""
    counts = {name: len(values) for name, values in factors.items()}
    scaled = {name: sum(values) for name, values in factors.items()}
    plain = reference.muldiv_iz(design, counts, *MID, UNIT)
    moved = reference.muldiv_iz(design, scaled, *MID, UNIT)
    return 100 * (moved - plain) / plain


# the netlist copy

def subckt_span(lines, name):
    try:
        start, end = loopsign.subckt_span(lines, name)
    except loopsign.LoopSignError as error:
        raise GradientError(str(error)) from None
    if any(line.split()[:1] and line.split()[0].lower() == ".subckt" for line in lines[start + 1:end]):
        raise GradientError(f".subckt {name} holds another .subckt; the extraction is not flat")
    return start, end


def hbt_line(words):
    """Name, four nets, model and parameters of an X line of the kit's npn13G2, else None."""
    if not merge.is_kit_hbt(words):
        return None
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6:
        raise GradientError(f"an {HBT_MODEL} line needs four nets: {' '.join(words)!r}")
    return positional[0], positional[1:5], positional[5], [word for word in words if "=" in word]


def source_name(unit):
    """The series base source of a loop unit in the gradient copy."""
    return f"{SOURCE_PREFIX}{unit.lower()}"


def gradient_copy(text, cell, junction_nets, factors, temp_c, emission, outside=None):
    """The extracted netlist with a series base source on every loop unit.

    Every unit of a junction sits on the junction's own three nets in Magic's
    extraction, which gives HBT wires no resistance, so the junction's factors may go
    to its units in any order. A unit on any other net fails, because its position
    would then matter.
    """
    lines = loopsign.logical_lines(text)
    start, end = subckt_span(lines, cell)
    by_nets = {tuple(net.lower() for net in nets): name for name, nets in junction_nets.items()}
    outside = {tuple(net.lower() for net in nets) for nets in (outside or {})}
    existing = {word.lower() for line in lines[start:end] for word in line.split()}
    left = {name: list(values) for name, values in factors.items()}
    out = lines[:start + 1]
    sources = {}
    for line in lines[start + 1:end]:
        words = line.split()
        found = hbt_line(words)
        if found is None:
            out.append(line)
            continue
        name, nets, model, params = found
        terminals = tuple(net.lower() for net in nets[:3])
        if len(set(net.lower() for net in nets)) == 1 or terminals in outside:
            out.append(line)
            continue
        if terminals not in by_nets:
            raise GradientError(f"{name} on collector {nets[0]}, base {nets[1]}, emitter {nets[2]} belongs to "
                                f"no junction; units on pieces of a net would need the positions device by device")
        junction = by_nets[terminals]
        if not left[junction]:
            raise GradientError(f"junction {junction} has more units in the netlist than in the layout's database")
        factor = left[junction].pop(0)
        node = f"{NODE_PREFIX}{name.lower()}"
        if node in existing:
            raise GradientError(f"the netlist already has a net {node}")
        volts = source_volts(factor, temp_c, emission)
        out.append(" ".join([name, nets[0], node, nets[2], nets[3], model] + params))
        out.append(f"{source_name(name)} {nets[1]} {node} {volts:.9e}")
        sources[name] = (junction, factor, volts)
    short = {name: len(values) for name, values in left.items() if values}
    if short:
        raise GradientError(f"the netlist has fewer units than the layout's database: {short} left over")
    return "\n".join(out + lines[end:]) + "\n", sources


# the operating point

def deck_lines(header, cells, cell, sources):
    """Two operating points of one copy in one session: every gradient source at 0 V, then
    at its value. sources maps each source's instance name to its volts.

    The second op reuses the first one's solution as its start: in the CI run of 3e7b8ab
    the row-major copy under the gradient did not converge from scratch (gmin stepping,
    source stepping and the transient op all failed after a NaN in the HBT self-heating
    limiter), and in one session it converged in the same iterations as the first op.
    """
    paths = [f"v.xdut.{name.lower()}" for name in sources]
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
        *[f"alter {path} dc=0" for path in paths],
        "op",
        "wrdata plain.dat i(vz)",
        *[f"alter {path} dc={volts:.9e}" for path, volts in zip(paths, sources.values())],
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


def operating_points(directory, header, cells_text, cell, sources):
    """Iz of one copy with its gradient sources at 0 V and at their values."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    (directory / "cells.spice").write_text(cells_text)
    deck = directory / "deck.sp"
    deck.write_text("\n".join(deck_lines(header, "cells.spice", cell, sources)) + "\n")
    try:
        loopsign.run_ngspice(deck)
    except loopsign.LoopSignError as error:
        raise GradientError(str(error)) from None
    return read_iz(directory / "plain.dat"), read_iz(directory / "moved.dat")


@dataclasses.dataclass(frozen=True)
class Shift:
    cell: str
    plain: float           # Iz with every source at 0 V
    moved: float           # Iz under the gradient
    predicted_pct: float   # eqn. 5 with each junction's summed factors

    @property
    def pct(self):
        return 100 * (self.moved - self.plain) / self.plain


def measure(directory, header, text, cell, positions, temp_c, emission, slope=SLOPE_PER_UM):
    """Iz at mid-scale with the sources at 0 V and under the gradient, in the same copy,
    so that both operating points solve the same circuit."""
    design, junction_nets = netlist.loop_nets(cell)
    outside = netlist.outside_hbts(cell)
    factors = junction_factors(positions, slope)
    copy, sources = gradient_copy(text, cell, junction_nets, factors, temp_c, emission, outside)
    volts = {source_name(name): value for name, (_, _, value) in sources.items()}
    plain, moved = operating_points(pathlib.Path(directory) / cell, header, copy, cell, volts)
    return Shift(cell, plain, moved, predicted_shift_pct(design, factors))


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


def main(argv=None):
    parser = argparse.ArgumentParser(description="the gradient bench of muldiv, run by signoff at a corner")
    parser.add_argument("--reference-netlist", default="build/extracted/muldiv_row_major.spice")
    parser.add_argument("--compiled-lvsdb", default="build/lvs/muldiv/muldiv.lvsdb")
    parser.add_argument("--reference-lvsdb", default="build/lvs/muldiv_row_major/muldiv_row_major.lvsdb")
    args = parser.parse_args(argv)
    try:
        header = os.environ["SIGNOFF_HEADER"]
        compiled_path = os.environ["SIGNOFF_NETLIST"]
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
        temp_text = os.environ["SIGNOFF_TEMP"]
    except KeyError as missing:
        print(f"gradient: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        try:
            temp_c = float(temp_text)
        except ValueError:
            raise GradientError(f"SIGNOFF_TEMP is {temp_text!r}, not a number") from None
        emission = read_emission()
        shifts = {}
        for placement, (cell, netlist_path, lvsdb) in {
                "compiled": ("muldiv", compiled_path, args.compiled_lvsdb),
                "reference": ("muldiv_row_major", args.reference_netlist, args.reference_lvsdb)}.items():
            positions = read_positions(cell, lvsdb)
            shifts[placement] = measure(directory, header, read_netlist(netlist_path), cell,
                                        positions, temp_c, emission)
            shift = shifts[placement]
            print(f"{placement} placement ({cell}): Iz {shift.plain * 1e6:.9g} uA, under the gradient "
                  f"{shift.moved * 1e6:.9g} uA, shift {shift.pct:+.5f} %, eqn. 5 {shift.predicted_pct:+.5f} %",
                  file=sys.stderr)
        figures = report(shifts["compiled"], shifts["reference"])
    except GradientError as error:
        print(f"gradient: {error}", file=sys.stderr)
        return 1
    print(f"gradient: 4 operating points in {time.monotonic() - started:.0f} s", file=sys.stderr)
    spice.record_cpu(directory)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
