"""Area factor of every loop of a cell (eqn. 6 of "Translinear circuits: a proposed
classification"), from the kit deck's extracted netlist."""

import dataclasses
import fractions
import pathlib
import re
import sys

from turlix.rules import loop_rule

ELEMENTS = "CDMQRX"
SCALE = {"": 1e6, "u": 1.0, "n": 1e-3, "p": 1e-6, "m": 1e3}
HBT_MODEL = loop_rule.HBT_MODEL
UNIT_EMITTER_UM = loop_rule.unit_emitter_um()
ExtractionError = loop_rule.ExtractionError


@dataclasses.dataclass(frozen=True)
class Hbt:
    name: str
    nets: tuple            # collector, base, emitter, substrate
    units: int             # Nx times m
    emitter: tuple         # we, le in um


def _number(text, where):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", text)
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a number")
    value = float(match.group(1))
    if value != int(value) or value < 1:
        raise ExtractionError(f"{where}: {text!r} is not a positive whole count")
    return int(value)


def _length_um(text, where):
    match = re.fullmatch(r"([0-9.]+(?:[eE][-+]?[0-9]+)?)([unpm]?)", text or "")
    if not match:
        raise ExtractionError(f"{where}: {text!r} is not a length")
    return float(match.group(1)) * SCALE[match.group(2)]


def _statements(text):
    """Lines of a SPICE netlist with continuations joined, comments and blanks dropped."""
    statements = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise ExtractionError(f"line {number}: continuation with nothing to continue")
            statements[-1] = (statements[-1][0], statements[-1][1] + " " + line[1:].strip())
            continue
        statements.append((number, line))
    return statements


def read_extracted(path):
    """The npn13G2 devices of the one circuit of an extracted netlist."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ExtractionError(f"no extracted netlist {path}")
    circuits = 0
    devices = []
    for number, line in _statements(path.read_text()):
        where = f"{path.name} line {number}"
        head = line.split()[0].upper()
        if head == ".SUBCKT":
            circuits += 1
            continue
        if head in (".ENDS", ".END"):
            continue
        if head[0] not in ELEMENTS:
            raise ExtractionError(f"{where}: not a netlist line: {line!r}")
        if head[0] == "X":
            raise ExtractionError(f"{where}: a subcircuit call; the extraction is not flat")
        if head[0] != "Q":
            continue
        words = line.split()
        positional = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if len(positional) != 6:
            raise ExtractionError(f"{where}: an HBT needs four nets and a model: {line!r}")
        model = positional[5]
        if model != HBT_MODEL:
            raise ExtractionError(f"{where}: HBT model {model!r} is not {HBT_MODEL}")
        units = _number(params.get("Nx", ""), where) * _number(params.get("m", "1"), where)
        emitter = (_length_um(params.get("we"), where), _length_um(params.get("le"), where))
        devices.append(Hbt(positional[0], tuple(positional[1:5]), units, emitter))
    if circuits != 1:
        raise ExtractionError(f"{path.name}: {circuits} circuits, expected the one flat cell")
    return devices


@dataclasses.dataclass
class Result:
    units: dict            # junction name to unit emitters
    replicas: dict         # (collector, base, emitter) to unit emitters
    factors: dict          # loop name to its area factor
    errors: list

    @property
    def passed(self):
        return not self.errors


def area_factor(loop, units):
    clockwise = counter = 1
    for name in loop.clockwise:
        clockwise *= units[name]
    for name in loop.counter_clockwise:
        counter *= units[name]
    return fractions.Fraction(clockwise, counter)


def count_units(junction_nets, devices, outside=None):
    """Unit emitters (Nx times m) a junction and a replica, with the errors of the count.

    outside maps the nets of the cell's HBTs that are no junction (replicas) to their
    units; such devices are listed apart, and any other device off the loop fails.
    """
    outside = dict(outside or {})
    members, found, errors = loop_rule.assign(devices, junction_nets, outside,
                                              lambda device: device.nets[:3], lambda device: device.name)
    for device in devices:
        if any(abs(a - b) > 1e-6 for a, b in zip(device.emitter, UNIT_EMITTER_UM)):
            errors.append(f"device {device.name}: emitter {device.emitter[0]:g} x {device.emitter[1]:g} um "
                          f"is not the unit's {UNIT_EMITTER_UM[0]:g} x {UNIT_EMITTER_UM[1]:g} um")
    units = {name: sum(device.units for device in chosen) for name, chosen in members.items()}
    replicas = {nets: sum(device.units for device in chosen) for nets, chosen in found.items()}
    for terminals, count in outside.items():
        if replicas.get(terminals, 0) != count:
            errors.append(f"HBT outside the loop on {'/'.join(terminals)}: {replicas.get(terminals, 0)} "
                          f"units extracted, {count} in the netlist")
    for name, count in units.items():
        if count == 0:
            errors.append(f"junction {name} has no device")
    return units, replicas, errors


def judge(design, junction_nets, devices, outside=None):
    """Unit emitters a junction and the exact area factor of each loop, which must be 1."""
    units, replicas, errors = count_units(junction_nets, devices, outside)
    factors = {}
    if not any(count == 0 for count in units.values()):
        for loop in design.loops:
            factor = area_factor(loop, units)
            factors[loop.name] = factor
            if factor != 1:
                errors.append(f"loop {loop.name}: lambda = {factor} (clockwise "
                              f"{'*'.join(str(units[n]) for n in loop.clockwise)}, counter-clockwise "
                              f"{'*'.join(str(units[n]) for n in loop.counter_clockwise)}), not 1")
    return Result(units, replicas, factors, errors)


def report(cell, result):
    lines = [f"area factor of {cell}:"]
    for name, count in result.units.items():
        lines.append(f"  junction {name}: {count} unit emitters")
    for terminals, count in result.replicas.items():
        lines.append(f"  outside the loop, on {'/'.join(terminals)}: {count} unit emitters")
    for name, factor in result.factors.items():
        lines.append(f"  loop {name}: lambda = {factor}")
    return "\n".join(lines + loop_rule.closing("area factor", cell, result))


def main(argv=None):
    return loop_rule.command(argv, "area factor", "the kit deck's extracted netlist, run with --no_simplify",
                             lambda path, cell: read_extracted(path), judge, report)


if __name__ == "__main__":
    sys.exit(main())
