"""LVS of a cell with the kit's KLayout deck, in compare mode."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

MATCH = "Comparison mode: PASS (netlists match)"
MISMATCH = "Comparison mode: FAIL"


class KitLvsError(RuntimeError):
    pass


def kit_script(relative, kind, error):
    """A script of the kit's KLayout tech folder, or error when it can't be found."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set")
    path = pathlib.Path(root) / "ihp-sg13g2/libs.tech/klayout/tech" / relative
    if not path.is_file():
        raise error(f"the kit's {kind} deck is missing: {path}")
    return path


def deck():
    return kit_script("lvs/run_lvs.py", "LVS", KitLvsError)


def outputs(layout, run_dir):
    """The extracted netlist and the database that the deck writes for a layout file."""
    run_dir, stem = pathlib.Path(run_dir), pathlib.Path(layout).stem
    return run_dir / f"{stem}_extracted.cir", run_dir / f"{stem}.lvsdb"


# the deck ends with status 0 on a mismatch too, so the verdict comes from its log
def verdict(log_text):
    """True on the deck's line of a match, False on its line of a mismatch; anything else raises."""
    matched = MATCH in log_text
    failed = MISMATCH in log_text
    if matched == failed:
        raise KitLvsError("the deck's log holds no single comparison verdict")
    return matched


def run(cell, layout, netlist, run_dir, python=sys.executable):
    """Run the deck; returns (matched, log text). A missing input or output raises."""
    for path in (layout, netlist):
        if not pathlib.Path(path).is_file():
            raise KitLvsError(f"missing input {path}")
    run_dir = pathlib.Path(run_dir)
    if run_dir.exists():
        shutil.rmtree(run_dir)
    # --no_simplify keeps one device a unit emitter and a finger for the loop rules
    command = [python, str(deck()), f"--layout={layout}", f"--netlist={netlist}",
               f"--run_dir={run_dir}", f"--topcell={cell}", "--no_simplify", "--spice_comments"]
    done = subprocess.run(command, capture_output=True, text=True)
    run_dir.mkdir(parents=True, exist_ok=True)
    text = done.stdout + done.stderr
    (run_dir / "deck.out").write_text(" ".join(command) + "\n" + text)
    if done.returncode != 0:
        raise KitLvsError(f"the deck ended with status {done.returncode}; see {run_dir / 'deck.out'}")
    for path in outputs(layout, run_dir):
        if not path.is_file():
            raise KitLvsError(f"the deck wrote no {path.name}")
    return verdict(text), text


def main(argv=None):
    parser = argparse.ArgumentParser(description="LVS of a cell with the kit's KLayout deck")
    parser.add_argument("cell")
    parser.add_argument("--layout", required=True)
    parser.add_argument("--netlist", required=True)
    parser.add_argument("--run-dir", required=True)
    args = parser.parse_args(argv)
    try:
        matched, _ = run(args.cell, args.layout, args.netlist, args.run_dir)
    except KitLvsError as error:
        print(f"kit LVS {args.cell}: FAIL, {error}", file=sys.stderr)
        return 1
    if not matched:
        print(f"kit LVS {args.cell}: FAIL, netlists do not match; see {outputs(args.layout, args.run_dir)[1]}")
        return 1
    print(f"kit LVS {args.cell}: match ({args.layout} against {args.netlist})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
