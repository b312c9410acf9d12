"""Selected tables of the kit's KLayout DRC deck on one cell, read back as marker boxes."""

import pathlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import klayout.db as db

from turlix.rules.kit_lvs import kit_script

PASSED = "No DRC violations detected in the layout"
FAILED = "Violations were detected in the layout"

# value kinds of a marker in the report, by their prefix
SHAPES = {
    "polygon": db.DPolygon,
    "box": db.DBox,
    "edge": db.DEdge,
    "edge-pair": db.DEdgePair,
    "path": db.DPath,
    "text": db.DText,
}


class KitDrcError(RuntimeError):
    pass


def deck():
    return kit_script("drc/run_drc.py", "DRC", KitDrcError)


def known_tables(deck_path):
    """Table names as the deck derives them from its rule files (5_16_metal1.drc is metal1)."""
    names = {"main"}
    for path in (deck_path.parent / "rule_decks").glob("*/*.drc"):
        parts = path.stem.split("_", 2)
        names.add(parts[2] if len(parts) == 3 else path.stem)
    return names


def markers(report):
    """Rule name to the bounding boxes of its markers, from a .lyrdb file."""
    try:
        root = ElementTree.parse(report).getroot()
    except (ElementTree.ParseError, OSError) as error:
        raise KitDrcError(f"cannot read the report {report}: {error}") from None
    top = root.findtext("top-cell")
    items = root.find("items")
    if root.tag != "report-database" or not top or items is None:
        raise KitDrcError(f"{report} is not a KLayout report database")

    found = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        cell = item.findtext("cell")
        # a marker kept in a subcell would need the placements of that cell
        if cell != top:
            raise KitDrcError(f"{report}: marker of {rule} in cell {cell}, not in the top cell {top}")
        for value in item.iter("value"):
            kind, _, text = (value.text or "").partition(": ")
            if kind not in SHAPES:
                raise KitDrcError(f"{report}: marker of {rule} cannot be read: {value.text}")
            try:
                shape = SHAPES[kind].from_s(text)
            except RuntimeError:
                raise KitDrcError(f"{report}: marker of {rule} cannot be read: {value.text}") from None
            found.setdefault(rule, []).append(shape.bbox())
    return found


def run(gds, tables, run_dir, cell=None):
    """Run the deck's tables on a GDS file; returns rule name to marker boxes in um."""
    gds, run_dir = pathlib.Path(gds), pathlib.Path(run_dir)
    if not gds.is_file():
        raise KitDrcError(f"missing layout {gds}")
    # the deck runs an unknown table as an empty check and passes it
    deck_path = deck()
    unknown = sorted(set(tables) - known_tables(deck_path))
    if unknown or not tables:
        raise KitDrcError(f"the deck has no table {', '.join(unknown) or '(none given)'}")
    run_dir.mkdir(parents=True, exist_ok=True)
    for stale in run_dir.glob("*.lyrdb"):
        stale.unlink()

    # flat, because in deep mode a marker stays in its subcell and the report names only
    # one placement of that cell; --mp=1 keeps one process, whose crash is not skipped,
    # and --density_thr sets the thread count of every table, not only of density
    command = [sys.executable, str(deck_path), f"--path={gds}", f"--run_dir={run_dir}",
               "--no_density", "--run_mode=flat", "--mp=1", "--density_thr=1"]
    command += [f"--table={table}" for table in tables]
    if cell is not None:
        command.append(f"--topcell={cell}")
    done = subprocess.run(command, capture_output=True, text=True)
    text = done.stdout + done.stderr
    log = run_dir / "deck.out"
    log.write_text(" ".join(command) + "\n" + text)

    # status 1 also means violations, so the deck's summary line tells them from a crash
    summary = {0: PASSED, 1: FAILED}.get(done.returncode)
    if summary is None or summary not in text:
        raise KitDrcError(f"the deck ended with status {done.returncode} and no verdict; see {log}")
    reports = list(run_dir.glob("*.lyrdb"))
    if len(reports) != 1:
        raise KitDrcError(f"the deck wrote {len(reports)} reports in {run_dir}, not one")
    found = markers(reports[0])
    if bool(found) != (done.returncode == 1):
        raise KitDrcError(f"the deck's verdict does not match its report {reports[0]}")
    return found
