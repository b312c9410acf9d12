"""CPU-minutes of one run of .ci/run, from the times of its steps and the run folders of signoff."""

import argparse
import dataclasses
import pathlib
import re
import sys
import tomllib

from turlix.bench import spice
from turlix.rst import simple_table

# 60 minutes on two cores, less 20 %
CEILING_MINUTES = 96.0
# a bench's budget in the run-time table
MARGIN = 1.25
SIGNOFF_STEP = re.compile(r"^signoff run (\S+)$")
SAMPLE_RUN = re.compile(r"^(\w+?)_sample_(\d+)$")
NUMBER = r"(\d+(?:\.\d+)?)"
STEP_LINE = re.compile(rf"^([^\t]+)\t{NUMBER}\t{NUMBER}\t{NUMBER}$")


class LedgerError(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Step:
    name: str
    wall: float
    cpu: float


@dataclasses.dataclass
class Item:
    name: str
    seconds: list = dataclasses.field(default_factory=list)

    @property
    def total(self):
        return sum(self.seconds)


def read_steps(path):
    """Each step's name, wall and CPU seconds, as GNU time wrote them with -f 'NAME\\t%e\\t%U\\t%S'."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise LedgerError(f"{path} is missing")
    steps = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        # GNU time writes this line before the times of a step that failed
        if line.startswith("Command exited with non-zero status") or line.startswith("Command terminated"):
            raise LedgerError(f"{path}:{number}: {line.strip()}")
        found = STEP_LINE.match(line)
        if not found:
            raise LedgerError(f"{path}:{number}: cannot read {line!r}")
        name, wall, user, system = found.groups()
        if any(step.name == name for step in steps):
            raise LedgerError(f"{path}:{number}: step {name!r} is timed twice")
        steps.append(Step(name, float(wall), float(user) + float(system)))
    if not steps:
        raise LedgerError(f"{path} holds no step")
    return steps


def span(command_file):
    """Seconds from the command file that signoff writes as a tool starts to the last write of its log."""
    log = command_file.with_suffix("")
    if not log.is_file():
        raise LedgerError(f"{command_file} has no log {log.name}")
    seconds = log.stat().st_mtime - command_file.stat().st_mtime
    if seconds < 0:
        raise LedgerError(f"{log} was last written before its command file")
    return seconds


def recorded_cpu(path):
    text = path.read_text().strip()
    try:
        seconds = float(text)
    except ValueError:
        raise LedgerError(f"{path} holds {text!r}, not CPU seconds") from None
    if not seconds >= 0:
        raise LedgerError(f"{path} holds {text!r}, not CPU seconds")
    return seconds


def tool_runs(folder):
    """The CPU seconds of every tool run under folder: what a bench command recorded in its
    run folder, and for any other tool the span of its log. A fault's own signoff run (run.log
    beside a run/ folder) is counted by the runs inside it, which may overlap in time."""
    folder = pathlib.Path(folder)
    if not folder.is_dir():
        return []
    records = sorted(folder.rglob(spice.CPU_RECORD))
    seconds = [recorded_cpu(path) for path in records]
    recorded = {path.parent for path in records}
    for command_file in sorted(folder.rglob("*.log.cmd")):
        if command_file.name == "run.log.cmd" and (command_file.parent / "run").is_dir():
            continue
        if recorded & {command_file.parent, *command_file.parents}:
            continue
        seconds.append(span(command_file))
    return seconds


def corner_names(config):
    """The corners of a signoff configuration, in the order of its limits file."""
    config = pathlib.Path(config)
    try:
        settings = tomllib.loads(config.read_text())
        includes = settings.get("include", [])
        includes = [includes] if isinstance(includes, str) else includes
        corners = [corner["name"] for corner in settings.get("corner", [])]
        for include in includes:
            corners += [corner["name"] for corner in tomllib.loads(pathlib.Path(include).read_text())["corner"]]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise LedgerError(f"cannot read the corners of {config}: {error}") from None
    if not corners:
        raise LedgerError(f"{config} names no corner")
    return corners


@dataclasses.dataclass
class Bench:
    name: str
    corners: dict
    samples: Item

    @property
    def runs(self):
        return [s for item in [*self.corners.values(), self.samples] for s in item.seconds]


def read_benches(folder, corners):
    benches = []
    spec = pathlib.Path(folder) / "spec"
    if not spec.is_dir():
        return benches
    for bench_folder in sorted(path for path in spec.iterdir() if path.is_dir()):
        bench = Bench(bench_folder.name, {corner: Item(corner) for corner in corners}, Item("samples"))
        for run in sorted(path for path in bench_folder.iterdir() if path.is_dir()):
            seconds = tool_runs(run)
            if not seconds:
                raise LedgerError(f"{run} holds no tool log")
            sample = SAMPLE_RUN.match(run.name)
            if sample and sample.group(1) in corners:
                bench.samples.seconds.append(sum(seconds))
            elif run.name in corners:
                bench.corners[run.name].seconds.append(sum(seconds))
            else:
                raise LedgerError(f"{run} is neither a corner nor a sample of one")
        if not bench.runs:
            raise LedgerError(f"{bench_folder} holds no run")
        benches.append(bench)
    return benches


@dataclasses.dataclass
class SignoffRun:
    name: str
    step: Step
    checks: list
    benches: list
    faults: list

    @property
    def bench_total(self):
        return sum(sum(bench.runs) for bench in self.benches)

    @property
    def parts(self):
        return sum(item.total for item in self.checks + self.faults) + self.bench_total

    @property
    def own(self):
        return self.step.cpu - self.parts


def read_signoff(step, name, folder, config):
    folder = pathlib.Path(folder)
    if not (folder / "report.json").is_file():
        raise LedgerError(f"{folder} holds no report.json; signoff run {name} did not finish")
    checks = [Item("drc", tool_runs(folder / "drc")), Item("lvs and pex", tool_runs(folder / "cells"))]
    faults = []
    fault_folder = folder / "faults"
    if fault_folder.is_dir():
        clean = [span(path) for path in sorted(fault_folder.glob("*.log.cmd"))]
        if clean:
            faults.append(Item("clean copies", clean))
        for path in sorted(p for p in fault_folder.iterdir() if p.is_dir()):
            seconds = tool_runs(path)
            if not seconds:
                raise LedgerError(f"{path} holds no tool log")
            faults.append(Item(path.name, seconds))
    return SignoffRun(name, step, checks, read_benches(folder, corner_names(config)), faults)


@dataclasses.dataclass
class Ledger:
    steps: list
    runs: list

    @property
    def total(self):
        return sum(step.cpu for step in self.steps)

    @property
    def wall(self):
        return sum(step.wall for step in self.steps)


def read(steps_path, signoff_root="build/signoff", config_folder="signoff"):
    steps = read_steps(steps_path)
    runs = []
    for step in steps:
        found = SIGNOFF_STEP.match(step.name)
        if found:
            name = found.group(1)
            runs.append(read_signoff(step, name, pathlib.Path(signoff_root) / name,
                                     pathlib.Path(config_folder) / f"{name}.toml"))
    return Ledger(steps, runs)


def minutes(seconds):
    return f"{seconds / 60:.2f}"


def step_table(ledger):
    rows = []
    for step in ledger.steps:
        rows.append([step.name, "", minutes(step.cpu), minutes(step.wall)])
        run = next((run for run in ledger.runs if run.step is step), None)
        if run is None:
            continue
        for item in run.checks:
            rows.append(["", item.name, minutes(item.total), ""])
        rows.append(["", "benches", minutes(run.bench_total), ""])
        for item in run.faults:
            rows.append(["", f"fault {item.name}", minutes(item.total), ""])
        rows.append(["", "signoff's own work", minutes(run.own), ""])
    rows.append(["all", "", minutes(ledger.total), minutes(ledger.wall)])
    rows.append(["ceiling", "", minutes(CEILING_MINUTES * 60), ""])
    return simple_table(["step", "item", "CPU-minutes", "wall minutes"], rows)


def bench_table(run):
    corners = list(run.benches[0].corners) if run.benches else []
    header = ["bench", "runs", *corners, "samples", "CPU-minutes", "longest run", "budget with 25 %"]
    rows = []
    for bench in run.benches:
        runs = bench.runs
        rows.append([bench.name, str(len(runs)),
                     *(minutes(bench.corners[c].total) if bench.corners[c].seconds else "" for c in corners),
                     minutes(bench.samples.total) if bench.samples.seconds else "",
                     minutes(sum(runs)), minutes(max(runs)), minutes(MARGIN * sum(runs))])
    every = [s for bench in run.benches for s in bench.runs]
    rows.append(["all", str(len(every)), *[""] * len(corners), "", minutes(sum(every)), "",
                 minutes(MARGIN * sum(every))])
    return simple_table(header, rows)


def write(ledger, source):
    parts = [f".. CPU-minutes of one run of .ci/run, written by turlix.ledger from {source}", "",
             step_table(ledger)]
    for run in ledger.runs:
        if run.benches:
            parts += ["", f".. benches of signoff run {run.name}, CPU-minutes at each corner", "", bench_table(run)]
    return "\n".join(parts) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="the CPU-minute ledger of a run of .ci/run")
    parser.add_argument("steps", help="the step times that .ci/run writes (build/ci/steps.tsv)")
    parser.add_argument("--signoff", default="build/signoff", help="the folder of signoff's run folders")
    parser.add_argument("-o", "--output", help="also write the tables here, as an RST fragment")
    args = parser.parse_args(argv)
    try:
        ledger = read(args.steps, args.signoff)
    except LedgerError as error:
        print(f"ledger: FAIL, {error}")
        return 1
    text = write(ledger, args.steps)
    print(text)
    if args.output:
        path = pathlib.Path(args.output)
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    # CPU time depends on the host and its load, so the total is printed against the ceiling
    # and never decides the exit status; the ceiling is judged on a two-core benchmark run
    total = ledger.total / 60
    side = "above" if total > CEILING_MINUTES else "within"
    print(f"ledger: {total:.1f} CPU-minutes, {side} the ceiling of {CEILING_MINUTES:g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
