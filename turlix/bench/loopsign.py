import dataclasses
import math
import os
import pathlib
import re
import sys
import time

from turlix.bench import guess, merged, spice

SUBCKT = "muldiv"
IU = 10e-6
PAIRS = [(20e-6, 10e-6), (20e-6, 1e-6), (1e-6, 1e-6)]
# Iz follows a kick at Iz = 0.1 uA only after the output mirror has settled (Timing.width);
# at the other pairs it stayed within 2 % of its kicked value from 1.9 us into the kick at worst
SHORT_WIDTH = 5e-6
KICK_SHARE = 0.01
# node under test and the input current that flows into it
NODES = {"K": "ix", "Y": "iy", "U": "iu"}
KICK_NAME = "Iloopsign_kick"


class LoopSignError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Timing:
    rest: float = 1e-6
    edge: float = 10e-9
    # the output mirror settles with a time constant near 3 us at Iz = 0.1 uA, and Iz must follow the kick
    width: float = 15e-6
    recovery: float = 4e-6
    step: float = 20e-9

    @property
    def fall(self):
        return self.rest + self.edge + self.width

    @property
    def stop(self):
        return self.fall + self.edge + self.recovery


@dataclasses.dataclass(frozen=True)
class Response:
    node: str
    residual_pct: float
    step_v: float
    peak_v: float


# netlist copy

def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def subckt_span(lines, name):
    spans = []
    depth = 0
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if not words:
            continue
        card = words[0].lower()
        if card == ".subckt":
            if len(words) < 2:
                raise LoopSignError(f"line {index + 1}: .subckt without a name")
            if depth == 0 and words[1].lower() == name.lower():
                start = index
            depth += 1
        elif card == ".ends":
            if depth == 0:
                raise LoopSignError(f"line {index + 1}: .ends without .subckt")
            depth -= 1
            if depth == 0 and start is not None:
                spans.append((start, index))
                start = None
    if depth:
        raise LoopSignError("netlist ends inside a .subckt")
    if not spans:
        raise LoopSignError(f"no .subckt {name} in the netlist")
    if len(spans) > 1:
        raise LoopSignError(f".subckt {name} is defined {len(spans)} times")
    return spans[0]


def element_nets(words):
    kind = words[0][0].lower()
    terms = [w for w in words[1:] if "=" not in w and not w.startswith("(")]
    if kind == "x":
        return terms[:-1]
    if kind in "rclvidbfhw":
        return terms[:2]
    if kind in "eg":
        if len(terms) > 2 and terms[2].lower() in ("value", "vol", "cur", "poly", "table"):
            return terms[:2]
        return terms[:4]
    if kind == "m":
        return terms[:4]
    if kind in "qj":
        return terms[:3]
    return []


def subckt_nets(lines, span):
    start, end = span
    nets = {w.lower() for w in lines[start].split()[2:] if "=" not in w}
    depth = 0
    for line in lines[start + 1:end]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        card = words[0].lower()
        if card == ".subckt":
            depth += 1
        elif card == ".ends":
            depth -= 1
        elif depth == 0 and not card.startswith("."):
            nets.update(net.lower() for net in element_nets(words))
    return nets


def kick_copy(text, subckt, node, amplitude, timing, delay=0.0, name=KICK_NAME, period=None):
    lines = logical_lines(text)
    span = subckt_span(lines, subckt)
    if node.lower() not in subckt_nets(lines, span):
        raise LoopSignError(f"node {node} is not a net of .subckt {subckt}")
    if any(line.split()[:1] == [name] for line in lines[span[0]:span[1]]):
        raise LoopSignError(f".subckt {subckt} already holds {name}")

    # current out of ground into the node, so a positive amplitude pushes the node up; the pulse
    # does not come again within the run
    period = 10 * (timing.stop + delay) if period is None else period
    kick = (f"{name} 0 {node} pulse(0 {amplitude:.6g} {timing.rest + delay:.6g} {timing.edge:.6g} "
            f"{timing.edge:.6g} {timing.width:.6g} {period:.6g})")
    copy = lines[:span[1]] + [kick] + lines[span[1]:]
    return "\n".join(copy) + "\n"


# deck and run

def read_header(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise LoopSignError(f"header {path} is missing")
    text = path.read_text()
    if not re.search(r"^\s*\.param\s+vdd\s*=\s*[-+0-9.eE]+\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise LoopSignError(f"header {path} has no .param vdd= line")
    if not re.search(r"^\s*\.temp\s+[-+0-9.eE]+\s*$", text, re.MULTILINE | re.IGNORECASE):
        raise LoopSignError(f"header {path} has no .temp line")
    return path.resolve()


def write_deck(directory, header, cells, bench, probes, timing, start=None, stop=None):
    stop = timing.stop if stop is None else stop
    deck = [
        f"loopsign: kick into {probes[0]}",
        f".include {header}",
        f".include {cells}",
        *bench,
        *([start] if start else []),
        ".options reltol=1e-4 method=gear",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        "option numdgt=12",
        f"tran {timing.step:.6g} {stop:.6g} 0 {timing.step:.6g}",
        f"wrdata kick.dat {' '.join(probes)}",
        ".endc",
        ".end",
    ]
    path = directory / "deck.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


def run_ngspice(deck):
    try:
        spice.run(deck)
    except spice.SimulationError as error:
        raise LoopSignError(str(error)) from None


def read_wave(path, timing, columns=1, stop=None):
    stop = timing.stop if stop is None else stop
    if not path.is_file():
        raise LoopSignError(f"{path} was not written")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if number == 1 and words and not re.match(r"[-+0-9.]", words[0]):
            continue
        try:
            values = [float(w) for w in words]
        except ValueError:
            raise LoopSignError(f"{path}:{number}: cannot read {line!r}") from None
        if len(values) != columns + 1:
            raise LoopSignError(f"{path}:{number}: {len(values)} columns, not {columns + 1}")
        if not all(math.isfinite(v) for v in values):
            raise LoopSignError(f"{path}:{number}: not a number")
        rows.append((values[0], values[1:]))
    if len(rows) < 10:
        raise LoopSignError(f"{path} holds {len(rows)} points")
    if rows[0][0] != 0 or rows[-1][0] < stop * (1 - 1e-6):
        raise LoopSignError(f"{path} spans {rows[0][0]:g} to {rows[-1][0]:g} s, not 0 to {stop:g} s")
    return rows


def column(rows, index):
    return [(t, values[index]) for t, values in rows]


def value_at(rows, moment):
    for (t0, v0), (t1, v1) in zip(rows, rows[1:]):
        if t0 <= moment <= t1:
            if t1 == t0:
                return v1
            return v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    raise LoopSignError(f"no point at {moment:g} s")


def judge(rows, node, timing, floor=1e-7):
    # the transient settles a few uV off the .op point, so the reference is taken just before the kick
    rest = value_at(rows, timing.rest)
    during = [v - rest for t, v in rows if timing.rest <= t <= timing.fall]
    peak = max(abs(d) for d in during)
    if peak < floor:
        raise LoopSignError(f"{node} moved {peak:.3g} V under the kick, too little to judge")
    step = value_at(rows, timing.fall) - rest
    residual = abs(rows[-1][1] - rest)
    return Response(node, 100 * residual / peak, step, peak)


def kick_node(directory, header, netlist, subckt, node, bench, amplitude, timing=Timing(), outputs=(), start=None):
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    header = read_header(header)
    cells = directory / "cells.spice"
    cells.write_text(kick_copy(netlist, subckt, node, amplitude, timing))
    probes = [f"v(xdut.{node})", *outputs]
    deck = write_deck(directory, header, cells.name, bench, probes, timing, start)
    run_ngspice(deck)
    rows = read_wave(directory / "kick.dat", timing, len(probes))
    response = judge(column(rows, 0), node, timing)
    # each output at rest and at the end of the kick
    levels = []
    for index in range(1, len(probes)):
        wave = column(rows, index)
        levels.append((value_at(wave, timing.rest), value_at(wave, timing.fall)))
    return response, levels


def cut(rows, start, stop):
    """The rows from start to stop, interpolated at both ends, with time counted from start."""
    # the transient's last point may fall short of its stop by rounding, as read_wave allows
    if rows[-1][0] < stop <= rows[-1][0] * (1 + 1e-6):
        stop = rows[-1][0]
    if not rows[0][0] <= start < stop <= rows[-1][0]:
        raise LoopSignError(f"no window from {start:g} to {stop:g} s in a wave from {rows[0][0]:g} to {rows[-1][0]:g} s")

    def at(moment):
        return [value_at(column(rows, index), moment) for index in range(len(rows[0][1]))]
    inside = [(t - start, values) for t, values in rows if start < t < stop]
    return [(0.0, at(start))] + inside + [(stop - start, at(stop))]


def kick_nodes(directory, header, netlist, subckt, kicks, bench, timing=Timing(), outputs=(), start=None,
               settle=None):
    """Kicks into several nodes of one copy, one after another in one transient, so that one
    operating point serves them all. Kick k comes k (timing.stop + settle) after the start, and
    each kick's window of timing.stop is judged as kick_node judges its own run. settle, the
    wait after one kick's recovery before the next kick's rest, is timing.stop unless given.
    kicks is a list of (node, amplitude); the result holds (response, levels) for each."""
    directory = pathlib.Path(directory)
    directory.mkdir(parents=True, exist_ok=True)
    header = read_header(header)
    settle = timing.stop if settle is None else settle
    if settle < 0:
        raise LoopSignError(f"settle time {settle:g} s is negative")
    period = timing.stop + settle
    stop = (len(kicks) - 1) * period + timing.stop
    text = netlist
    for index, (node, amplitude) in enumerate(kicks):
        text = kick_copy(text, subckt, node, amplitude, timing, index * period, f"{KICK_NAME}_{index + 1}",
                         10 * stop)
    cells = directory / "cells.spice"
    cells.write_text(text)
    probes = [f"v(xdut.{node})" for node, _ in kicks] + list(outputs)
    deck = write_deck(directory, header, cells.name, bench, probes, timing, start, stop)
    run_ngspice(deck)
    rows = read_wave(directory / "kick.dat", timing, len(probes), stop)
    results = []
    for index, (node, _) in enumerate(kicks):
        window = cut(rows, index * period, index * period + timing.stop)
        response = judge(column(window, index), node, timing)
        levels = []
        for output in range(len(kicks), len(probes)):
            wave = column(window, output)
            levels.append((value_at(wave, timing.rest), value_at(wave, timing.fall)))
        results.append((response, levels))
    return results


# muldiv

def bench_lines(ix, iy, cell=SUBCKT):
    return [
        "vsup vdd 0 {vdd}",
        f"xdut vdd 0 ix iy iu iz {cell}",
        f"iix ix 0 {ix:.6g}",
        f"iiy iy 0 {iy:.6g}",
        f"iiu iu 0 {IU:.6g}",
        "vz iz 0 1.5",
    ]


# A loop in regulation passes the whole kick through its own junction, so Iz = Ix*Iy/Iu moves by
# the kick's share of that junction's current (down for U) and the answer is 1. A latched loop
# leaves the kick to a device out of saturation and Iz hardly moves.
def answer(rest, kicked, node, ix, iy):
    sense = -1 if node == "U" else 1
    expected = sense * KICK_SHARE * ix * iy / IU
    return (kicked - rest) / expected


@dataclasses.dataclass(frozen=True)
class Kick:
    node: str
    ix: float
    iy: float
    response: Response
    answer: float


def worst(kicks):
    residual = max(k.response.residual_pct for k in kicks)
    low = min(k.answer for k in kicks)
    high = max(k.answer for k in kicks)
    step = max((k.response.step_v for k in kicks), key=abs)
    return residual, low, high, step


def kick_timing(ix, iy):
    """The long kick where Iz is below 1 uA, the short one elsewhere."""
    return Timing() if ix * iy / IU < 1e-6 else Timing(width=SHORT_WIDTH)


def kick_all(directory, header, netlist, start=None):
    """The kicks of every pair, K, Y and U one after another in one run a pair: at full size an
    operating point takes about 10 s, and the kicks of a pair share theirs."""
    kicks = []
    for ix, iy in PAIRS:
        currents = {"ix": ix, "iy": iy, "iu": IU}
        timing = kick_timing(ix, iy)
        run = directory / f"ix{ix * 1e6:g}u_iy{iy * 1e6:g}u"
        amplitudes = [(node, KICK_SHARE * currents[source]) for node, source in NODES.items()]
        results = kick_nodes(run, header, netlist, SUBCKT, amplitudes, bench_lines(ix, iy), timing,
                             outputs=["i(vz)"], start=start)
        for (node, amplitude), (response, [(rest, kicked)]) in zip(amplitudes, results):
            kick = Kick(node, ix, iy, response, answer(rest, kicked, node, ix, iy))
            print(f"{node} at Ix {ix * 1e6:g} uA, Iy {iy * 1e6:g} uA: kick {amplitude * 1e9:.4g} nA, "
                  f"step {response.step_v * 1e3:.4g} mV, peak {response.peak_v * 1e3:.4g} mV, "
                  f"residual {response.residual_pct:.3g} %, Iz {rest * 1e6:.5g} uA, answer {kick.answer:.4f}",
                  file=sys.stderr)
            kicks.append(kick)
    return kicks


def main():
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist_path = pathlib.Path(os.environ["SIGNOFF_NETLIST"])
        directory = pathlib.Path(os.environ["SIGNOFF_DIR"])
    except KeyError as missing:
        print(f"loopsign: {missing.args[0]} is not set", file=sys.stderr)
        return 2
    started = time.monotonic()
    try:
        draws = merged.header_draws(merged.read_header(header))
        copy = merged.write_merged(netlist_path, directory, draws)
        kicks = kick_all(directory, header, copy.text, guess.for_netlist(copy.text))
    except (LoopSignError, merged.BenchError, guess.GuessError) as error:
        print(f"loopsign: {error}", file=sys.stderr)
        return 1
    print(f"loopsign: {len(kicks)} kicks in {time.monotonic() - started:.0f} s", file=sys.stderr)
    spice.record_cpu(directory)

    for node in NODES:
        residual, low, high, step = worst([k for k in kicks if k.node == node])
        name = node.lower()
        print(f"{name}_residual_pct = {residual:.3f}")
        print(f"{name}_answer_low = {low:.4f}")
        print(f"{name}_answer_high = {high:.4f}")
        print(f"{name}_step_mv = {step * 1e3:.4f}")
    residual, low, high, _ = worst(kicks)
    print(f"residual_pct = {residual:.3f}")
    print(f"answer_low = {low:.4f}")
    print(f"answer_high = {high:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
