"""Merged copy of an extracted netlist: the units of a junction that share every net as
one kit npn13G2 instance with m = n (architecture.md, Merged junctions)."""

import argparse
import dataclasses
import pathlib
import re
import sys

from turlix import netlist

KIT_HBT = netlist.KIT_HBT.lower()
# sigma of the area factor that the kit draws for every npn13G2 instance
# (qarea = agauss(1, 0.1, 1) in sg13g2_hbt_mod_mismatch.lib)
KIT_AREA_SIGMA = 0.1
# values of the kit's npn13G2 subcircuit where an instance gives none
HBT_DEFAULTS = {"nx": 1.0, "we": 0.12e-6, "le": 0.96e-6}
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15}
ELEMENT_LETTERS = set("bcdefghijklmnopqrstuvwxyz")
PIECE = "__"

# how the HBT area draws are written
KIT_DRAWS = "kit"            # merged instance m = n; the header decides the kit's own draw
JUNCTION_DRAWS = "junction"  # mismatch form: mm_ok = 0, m = n agauss(1, 0.1/sqrt(n), 1)
NO_DRAWS = "off"             # mm_ok = 0 on every HBT, m = n
DRAWS = (KIT_DRAWS, JUNCTION_DRAWS, NO_DRAWS)


# The benches switch off the self-heating of the merged junctions. A unit of the full-size
# block dissipates at most 31 nW (40 uA at 1.2 V over 784 units), which the kit's thermal
# resistance of a unit (about 11.6 K/mW) turns into 0.4 mK. With the node on, the operating
# point of the merged block failed in Newton's iterations at the full size: the npn13G2
# temperature limiter received a NaN, and gmin and source stepping gave up (doc/muldiv.rst,
# Merged junctions).
BENCH_SELF_HEATING = False


class MergeError(ValueError):
    pass


@dataclasses.dataclass
class Unit:
    name: str
    nets: tuple          # collector, base, emitter, substrate
    model: str
    params: dict         # lower-case key to the value as written
    count: int           # m of the line


@dataclasses.dataclass
class Merged:
    name: str
    junction: str
    nets: tuple
    model: str
    params: dict
    units: list = dataclasses.field(default_factory=list)

    @property
    def count(self):
        return sum(unit.count for unit in self.units)


@dataclasses.dataclass
class Result:
    text: str
    merged: list         # Merged, in netlist order
    outside: list        # units passed through (replicas)
    dummies: list        # fully shorted units left out

    def report(self):
        lines = []
        for item in self.merged:
            lines.append(f"{item.name}: junction {item.junction}, {item.count} units on "
                         f"{'/'.join(item.nets)}, {' '.join(f'{k}={v}' for k, v in item.params.items())}")
        for unit in self.outside:
            lines.append(f"{unit.name}: outside the loop on {'/'.join(unit.nets)}, unchanged")
        lines.append(f"{len(self.dummies)} fully shorted dummies left out")
        return "\n".join(lines)


def number(text, where):
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?[a-z]*",
                         text.lower())
    if not match:
        raise MergeError(f"{where}: {text!r} is not a number")
    return float(match.group(1)) * SUFFIX[match.group(2) or ""]


def whole(text, where):
    value = number(text, where)
    if value != int(value) or value < 1:
        raise MergeError(f"{where}: {text!r} is not a positive whole count")
    return int(value)


def statements(text):
    """Statements as (first line index, last line index, joined text)."""
    lines = text.splitlines(keepends=True)
    found = []
    for index, raw in enumerate(lines):
        stripped = raw.strip()
        if stripped.startswith("+"):
            if not found or found[-1][2] is None:
                raise MergeError(f"line {index + 1}: continuation with nothing to continue")
            first, _, joined = found[-1]
            found[-1] = (first, index, joined + " " + stripped[1:])
        elif not stripped or stripped.startswith("*"):
            found.append((index, index, None))
        else:
            found.append((index, index, stripped))
    return lines, found


def read_unit(words, where):
    positional = [word for word in words if "=" not in word]
    params = {}
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value:
                raise MergeError(f"{where}: parameter {word!r} cannot be read")
            params[key.lower()] = value
    if len(positional) != 6:
        raise MergeError(f"{where}: an {netlist.KIT_HBT} needs four nets: {' '.join(words)}")
    count = whole(params.pop("m", "1"), where)
    for key in HBT_DEFAULTS:
        if key in params:
            number(params[key], where)
    return Unit(positional[0], tuple(positional[1:5]), positional[5], params, count)


def device_key(unit, where):
    """What must agree between units that merge, besides their nets."""
    shape = tuple(number(unit.params[key], where) if key in unit.params else default
                  for key, default in HBT_DEFAULTS.items())
    rest = tuple(sorted((key, value) for key, value in unit.params.items() if key not in HBT_DEFAULTS))
    return shape, rest


def whole_net(net):
    return net.split(PIECE, 1)[0].lower()


def lower(nets):
    return tuple(net.lower() for net in nets)


def junction_draw(count):
    return f"{{{count}*agauss(1,{KIT_AREA_SIGMA:g}/sqrt({count}),1)}}"


def unit_line(item, draws, self_heating=True):
    params = dict(item.params)
    if not self_heating:
        params["selft"] = "0"
    if draws == KIT_DRAWS:
        params["m"] = str(item.count)
    elif draws == JUNCTION_DRAWS:
        params["mm_ok"] = "0"
        params["m"] = junction_draw(item.count)
    else:
        params["mm_ok"] = "0"
        params["m"] = str(item.count)
    words = [item.name, *item.nets, item.model] + [f"{key}={value}" for key, value in params.items()]
    return " ".join(words) + "\n"


def is_kit_hbt(words):
    """Whether a statement's words are an X line of the kit's npn13G2."""
    positional = [word for word in words if "=" not in word]
    return bool(words) and words[0][0].lower() == "x" and positional[-1].lower() == KIT_HBT


def draws_off_line(raw, unit):
    """A unit's line as written, with the kit's draw of its area switched off."""
    if "mm_ok" in unit.params:
        raise MergeError(f"{unit.name} already sets mm_ok")
    return raw.rstrip("\n") + " mm_ok=0\n"


def merge(text, draws=KIT_DRAWS, junctions_of=None, outside_of=None, self_heating=True):
    """The merged copy of a flat extracted netlist, with what was merged, passed and left out.

    With self_heating False, each merged instance has the kit's self-heating switch selft
    at 0 (see BENCH_SELF_HEATING).

    junctions_of and outside_of give a cell's junction nets and its outside HBTs; they
    default to the loop descriptions that the loop rules use.
    """
    if draws not in DRAWS:
        raise MergeError(f"draws {draws!r} is none of {', '.join(DRAWS)}")
    junctions_of = junctions_of or (lambda cell: netlist.loop_nets(cell)[1])
    outside_of = outside_of or netlist.outside_hbts
    lines, found = statements(text)
    names = set()
    cell = None
    junctions = outside = None
    groups = {}
    plan = []            # (first, last, what): what is None (copy), a Merged (first unit), or "drop"
    result = Result("", [], [], [])

    for first, last, joined in found:
        where = f"line {first + 1}"
        if joined is None:
            plan.append((first, last, None))
            continue
        words = joined.split()
        card = words[0].lower()
        if card.startswith("."):
            if card == ".subckt":
                if cell is not None:
                    raise MergeError(f"{where}: .subckt inside .subckt {cell}; the netlist is not flat")
                if len(words) < 2:
                    raise MergeError(f"{where}: .subckt without a name")
                cell, junctions, outside = words[1], None, None
                groups = {}
                names = set()
            elif card == ".ends":
                if cell is None:
                    raise MergeError(f"{where}: .ends without .subckt")
                for item in groups.values():
                    if item.name.lower() in names:
                        raise MergeError(f"{where}: the merged instance's name {item.name} is taken in {cell}")
                cell = None
            plan.append((first, last, None))
            continue
        if card[0] not in ELEMENT_LETTERS:
            raise MergeError(f"{where}: not a netlist line: {joined!r}")
        if words[0].lower() in names:
            raise MergeError(f"{where}: instance {words[0]} is named twice")
        names.add(words[0].lower())
        if not is_kit_hbt(words):
            plan.append((first, last, None))
            continue

        unit = read_unit(words, where)
        if cell is None:
            raise MergeError(f"{where}: {unit.name} is outside every .subckt")
        if junctions is None:
            try:
                junctions = {lower(nets): name for name, nets in junctions_of(cell).items()}
                outside = {lower(nets) for nets in outside_of(cell)}
            except ValueError as error:
                raise MergeError(f"{where}: {error}") from None
        whole_nets = tuple(whole_net(net) for net in unit.nets[:3])
        if whole_nets in junctions:
            key = (cell, unit.nets, unit.model.lower(), device_key(unit, where))
            if key not in groups:
                junction = junctions[whole_nets]
                index = 1 + sum(1 for item in groups.values() if item.junction == junction)
                item = Merged(f"Xmerged_{junction}_{index}", junction, unit.nets, unit.model, dict(unit.params))
                groups[key] = item
                result.merged.append(item)
                plan.append((first, last, item))
            else:
                plan.append((first, last, "drop"))
            groups[key].units.append(unit)
        elif whole_nets in outside:
            result.outside.append(unit)
            plan.append((first, last, unit))
        elif len(set(unit.nets)) == 1:
            result.dummies.append(unit)
            plan.append((first, last, "drop"))
        else:
            raise MergeError(f"{where}: {unit.name} on collector {unit.nets[0]}, base {unit.nets[1]}, "
                             f"emitter {unit.nets[2]} belongs to no junction of {cell} and is no "
                             f"outside HBT")
    if cell is not None:
        raise MergeError(f"the netlist ends inside .subckt {cell}")

    out = []
    for first, last, what in plan:
        raw = "".join(lines[first:last + 1])
        if what is None:
            out.append(raw)
        elif isinstance(what, Merged):
            out.append(unit_line(what, draws, self_heating))
        elif isinstance(what, Unit):
            out.append(draws_off_line(raw, what) if draws == NO_DRAWS else raw)
    result.text = "".join(out)
    return result


def draws_off(text):
    """The netlist unmerged, with mm_ok = 0 on every npn13G2 unit."""
    lines, found = statements(text)
    out = []
    for first, last, joined in found:
        raw = "".join(lines[first:last + 1])
        words = joined.split() if joined else []
        if is_kit_hbt(words):
            raw = draws_off_line(raw, read_unit(words, f"line {first + 1}"))
        out.append(raw)
    return "".join(out)


def self_heating_off(text, names):
    """The netlist unmerged, with selft = 0 on the npn13G2 units of the given names."""
    wanted = {name.lower() for name in names}
    lines, found = statements(text)
    out = []
    for first, last, joined in found:
        raw = "".join(lines[first:last + 1])
        words = joined.split() if joined else []
        if is_kit_hbt(words) and words[0].lower() in wanted:
            if any(word.lower().startswith("selft=") for word in words):
                raise MergeError(f"{words[0]} already sets selft")
            raw = raw.rstrip("\n") + " selft=0\n"
            wanted.discard(words[0].lower())
        out.append(raw)
    if wanted:
        raise MergeError(f"no npn13G2 unit named {', '.join(sorted(wanted))}")
    return "".join(out)


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise MergeError(f"netlist {path} is missing")
    return path.read_text()


def main(argv=None):
    parser = argparse.ArgumentParser(description="merged copy of a flat extracted netlist")
    parser.add_argument("netlist")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--draws", choices=DRAWS, default=KIT_DRAWS)
    args = parser.parse_args(argv)
    try:
        result = merge(read(args.netlist), args.draws)
    except MergeError as error:
        print(f"merge: FAIL, {error}", file=sys.stderr)
        return 1
    pathlib.Path(args.output).write_text(result.text)
    print(result.report())
    return 0


if __name__ == "__main__":
    sys.exit(main())
