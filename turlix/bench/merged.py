"""A plain bench deck from benches/ on the merged copy of signoff's extracted netlist."""

import argparse
import os
import pathlib
import re
import subprocess
import sys

from turlix import merge
from turlix.bench import guess, spice

MERGED_NAME = "merged.spice"
HBT_LIBRARY = re.compile(r"^\s*\.lib\s+\S*cornerHBT\.lib\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
PARAM = re.compile(r"^\s*\.param\s", re.IGNORECASE)
# the cards that the command supplies, which a bench deck must leave out
SUPPLIED = (".lib", ".include", ".inc", ".subckt", ".ends", ".temp")


class BenchError(Exception):
    pass


def environment():
    try:
        return (pathlib.Path(os.environ["SIGNOFF_HEADER"]), pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
                pathlib.Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise BenchError(f"{missing.args[0]} is not set") from None


def read_header(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"header {path} is missing")
    return path.read_text()


def header_draws(header):
    """The merged copy's HBT draws for a header: the junction draw where the header
    selects the kit's HBT mismatch models, none of its own otherwise."""
    sections = HBT_LIBRARY.findall(header)
    if len(sections) > 1:
        raise BenchError(f"the header selects the cornerHBT.lib models {len(sections)} times")
    if sections and sections[0].lower().endswith("_mismatch"):
        return merge.JUNCTION_DRAWS
    return merge.KIT_DRAWS


def write_merged(netlist_path, directory, draws):
    try:
        result = merge.merge(merge.read(netlist_path), draws, self_heating=merge.BENCH_SELF_HEATING)
    except merge.MergeError as error:
        raise BenchError(f"merge of {netlist_path}: {error}") from None
    (directory / MERGED_NAME).write_text(result.text)
    (directory / "merge.txt").write_text(result.report() + "\n")
    return result


def deck_body(path):
    """The deck's title and its lines up to .end."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise BenchError(f"deck {path} is missing")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].strip():
        raise BenchError(f"deck {path} has no title line")
    body = []
    for number, line in enumerate(lines[1:], start=2):
        card = line.split()[0].lower() if line.split() else ""
        if card == ".end":
            return lines[0], body
        if card in SUPPLIED:
            raise BenchError(f"{path} line {number}: {card} is supplied by the bench command")
        body.append(line)
    raise BenchError(f"deck {path} has no .end")


def write_run(directory, title, body, header_path, header, cells, start=None):
    """The run deck: the corner's header, the cells, the deck, the first guess of the
    operating point if given, and the header's .param lines again after it, so that the
    corner's values win over the deck's defaults."""
    params = [line for line in header.splitlines() if PARAM.match(line)]
    lines = [
        title,
        f".include {header_path.resolve()}",
        f".include {cells}",
        ".control",
        "set num_threads=1",
        ".endc",
        *body,
        *([start] if start else []),
        *params,
        ".end",
    ]
    path = directory / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_post(command, directory):
    result = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", command], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(directory)))
    sys.stdout.write(result.stdout)
    sys.stderr.write(result.stderr)
    if result.returncode:
        raise BenchError(f"post {command!r} exited with {result.returncode}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="a bench deck on the merged copy of the extracted netlist")
    parser.add_argument("deck")
    parser.add_argument("--post", help="shell command run after the deck in the run folder's environment")
    args = parser.parse_args(argv)
    try:
        header_path, netlist_path, directory = environment()
        header = read_header(header_path)
        title, body = deck_body(args.deck)
        result = write_merged(netlist_path, directory, header_draws(header))
        deck = write_run(directory, title, body, header_path, header, MERGED_NAME,
                         guess.for_netlist(result.text))
        try:
            log = spice.run(deck, "run.log")
        except spice.SimulationError as error:
            raise BenchError(str(error)) from None
        sys.stdout.write(log)
        print(f"merged: {len(result.merged)} instances of {sum(item.count for item in result.merged)} units, "
              f"{len(result.dummies)} dummies left out", file=sys.stderr)
        if args.post:
            run_post(args.post, directory)
        spice.record_cpu(directory)
    except (BenchError, guess.GuessError) as error:
        print(f"merged bench: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
