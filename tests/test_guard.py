import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import guard_cases  # noqa: E402
from turlix.layout import kit  # noqa: E402
from turlix.rules import guard  # noqa: E402

PITCH = guard_cases.PITCH


def draw(tmp_path, name="case", **options):
    return guard_cases.array(str(tmp_path / f"{name}.gds"), **options)


def run(path, *extra):
    return subprocess.run([sys.executable, "-m", "turlix.rules.guard", str(path), *extra],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


def messages(result):
    return [str(finding) for finding in result.findings]


def unit_findings(result, column, row):
    x = f"{column * PITCH:.3f}"
    y = f"{row * PITCH:.3f}"
    return [text for text in messages(result) if text.startswith(f"({x}, {y}) um:")]


# passing arrays

def test_small_array_passes(tmp_path):
    result = guard.check(draw(tmp_path))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (4, 12)
    assert result.pitch == pytest.approx((PITCH, PITCH))


def test_array_of_sixteen_a_junction_passes(tmp_path):
    result = guard.check(draw(tmp_path, sites=10, active=8))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (64, 36)


def test_unequal_pitch_passes(tmp_path):
    result = guard.check(draw(tmp_path, pitch_x=7.2, pitch_y=7.1))
    assert result.passed, messages(result)
    assert result.pitch == pytest.approx((7.2, 7.1))


def test_cli_pass(tmp_path):
    completed = run(draw(tmp_path))
    assert completed.returncode == 0, completed.stdout + completed.stderr
    assert completed.stdout.startswith("guard: PASS")


# substrate ring

@pytest.mark.parametrize("side", ["left", "right", "top", "bottom", "corner"])
def test_ring_with_one_gap_fails(tmp_path, side):
    result = guard.check(draw(tmp_path, gap=(side, 0.5)))
    texts = messages(result)
    assert len(texts) == 1 and "ring open" in texts[0], texts
    assert "gap 0.500 um" in texts[0]


def test_gap_position_is_reported(tmp_path):
    result = guard.check(draw(tmp_path, gap=("right", 0.5)))
    finding = result.findings[0]

    # the mouth lies on the outer edge of the right side
    assert finding.x == pytest.approx(3 * PITCH + PITCH / 2 + 1.0 + 1.0)
    assert finding.y == pytest.approx(1.5 * PITCH)


def test_bridged_gap_passes(tmp_path):
    result = guard.check(draw(tmp_path, gap=("right", 0.5), bridge=0.0))
    assert result.passed, messages(result)


def test_bridge_one_grid_step_short_fails(tmp_path):
    result = guard.check(draw(tmp_path, gap=("right", 0.5), bridge=kit.GRID))
    texts = messages(result)
    assert len(texts) == 1 and "ring open" in texts[0], texts
    assert "gap 0.005 um" in texts[0]


def test_psd_gap_opens_the_ring(tmp_path):
    result = guard.check(draw(tmp_path, psd_gap=("top", 0.5)))
    assert any("ring open" in text for text in messages(result)), messages(result)


def test_ring_without_contacts_fails(tmp_path):
    result = guard.check(draw(tmp_path, contacts=False))
    assert any("no substrate ring" in text for text in messages(result)), messages(result)


def test_no_ring_fails(tmp_path):
    result = guard.check(draw(tmp_path, ring=False))
    assert any("no substrate ring" in text for text in messages(result)), messages(result)


def test_ring_in_nwell_is_not_substrate(tmp_path):
    path = draw(tmp_path)
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    top.shapes(kit.layer(layout, kit.NWELL)).insert(top.bbox().enlarged(1000, 1000))
    layout.write(path)
    result = guard.check(path)
    assert any("no substrate ring" in text for text in messages(result)), messages(result)


@pytest.mark.parametrize("inner_first", [False, True])
def test_small_ring_inside_a_closed_ring_passes(tmp_path, inner_first):
    result = guard.check(draw(tmp_path, inner_ring=(1, 1), inner_first=inner_first))
    assert result.passed, messages(result)


@pytest.mark.parametrize("inner_first", [False, True])
def test_small_ring_inside_an_open_ring_fails(tmp_path, inner_first):
    result = guard.check(draw(tmp_path, gap=("left", 0.3), inner_ring=(1, 1),
                              inner_first=inner_first))
    texts = messages(result)
    assert len(texts) == 1 and "ring open" in texts[0], texts
    assert "15 of 16" in texts[0]


def test_cli_ring_open(tmp_path):
    completed = run(draw(tmp_path, gap=("bottom", 0.5)))
    assert completed.returncode == 1
    assert "ring open" in completed.stdout
    assert completed.stdout.rstrip().endswith("guard: FAIL guard_case, 1 finding")


# dummy neighbours (active units on columns and rows 1 and 2 of the 4 x 4 case)

@pytest.mark.parametrize("missing, unit, side", [
    ((0, 1), (1, 1), "left"),
    ((3, 2), (2, 2), "right"),
    ((1, 3), (1, 2), "top"),
    ((2, 0), (2, 1), "bottom"),
    ((0, 0), (1, 1), "bottom-left"),
    ((3, 3), (2, 2), "top-right"),
])
def test_missing_dummy_names_the_unit(tmp_path, missing, unit, side):
    result = guard.check(draw(tmp_path, missing=[missing]))
    assert not result.passed
    named = unit_findings(result, *unit)
    assert len(named) == 1, messages(result)
    sides = named[0].split("on its ")[1].rsplit(" ", 1)[0].split(", ")
    assert side in sides
    assert all("ring" not in text for text in messages(result))


def test_missing_dummy_fails_on_the_cli(tmp_path):
    completed = run(draw(tmp_path, missing=[(0, 1)]))
    assert completed.returncode == 1
    assert "(7.100, 7.100) um: active unit has no occupied neighbour site on its left side" \
        in completed.stdout


def test_empty_site_among_active_units_fails(tmp_path):
    result = guard.check(draw(tmp_path, missing=[(1, 1)]))
    assert result.active == 3
    assert len(unit_findings(result, 2, 1)) == 1
    assert len(unit_findings(result, 1, 2)) == 1
    assert len(unit_findings(result, 2, 2)) == 1
    assert len(result.findings) == 3


def test_untied_dummy_counts_as_active(tmp_path):
    result = guard.check(draw(tmp_path, ties={(3, 3): ""}))
    assert result.active == 5
    named = unit_findings(result, 3, 3)
    assert len(named) == 1 and "right" in named[0], messages(result)


# dummy ties (corner site (3, 3) of the 4 x 4 case)

@pytest.mark.parametrize("tied, note", [
    ("E", None),
    ("C", "collector tied to the substrate ring but base and emitter not"),
    ("B", "base tied to the substrate ring but collector and emitter not"),
    ("CE", "collector and emitter tied to the substrate ring but base not"),
    ("BE", "base and emitter tied to the substrate ring but collector not"),
    ("CB", "collector and base tied to the substrate ring but emitter not"),
])
def test_partly_tied_dummy_is_an_active_unit(tmp_path, tied, note):
    result = guard.check(draw(tmp_path, ties={(3, 3): tied}))
    assert (result.active, result.dummies) == (5, 11)
    named = unit_findings(result, 3, 3)
    assert any("no occupied neighbour" in text and "right" in text for text in named), named
    notes = [text for text in named if "tied to the substrate ring" in text]
    if note is None:
        assert notes == [], named
    else:
        assert len(notes) == 1 and note in notes[0], named
        assert notes[0].endswith("counted as an active unit, a dummy ties all three")
    assert len(result.findings) == len(named)


def test_dummy_with_all_three_tied_passes(tmp_path):
    result = guard.check(draw(tmp_path, ties={(3, 3): "CBE"}))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (4, 12)


def test_half_tied_unit_is_named_on_the_cli(tmp_path):
    completed = run(draw(tmp_path, ties={(3, 3): "BE"}))
    assert completed.returncode == 1
    assert "(21.300, 21.300) um: base and emitter tied to the substrate ring but collector " \
        "not: counted as an active unit, a dummy ties all three" in completed.stdout


@pytest.mark.parametrize("tied, active", [("E", 64), ("CBE", 32)])
def test_grounded_emitters_of_active_units_pass(tmp_path, tied, active):
    # the lower four active rows stand for Q1 and Q4 of muldiv, whose emitters are on VSS;
    # tying all three terminals there shows that the frame reaches those units
    grounded = {(column, row): tied for column in range(1, 9) for row in range(1, 5)}
    result = guard.check(draw(tmp_path, sites=10, active=8, ties=grounded,
                              lone=[(*REPLICA, "E")]))
    assert (result.active, result.dummies) == (active, 100 - active)
    assert result.lone == [pytest.approx(REPLICA)]
    if tied == "E":
        assert result.passed, messages(result)


def test_tied_base_of_an_active_unit_fails(tmp_path):
    result = guard.check(draw(tmp_path, ties={(1, 2): "BE"}))
    assert (result.active, result.dummies) == (4, 12)
    named = unit_findings(result, 1, 2)
    assert len(named) == 1 and "base and emitter tied" in named[0], messages(result)
    assert len(result.findings) == 1


def strip(path, spec, column, row):
    """Delete the shapes on one layer within the TRANS area of one site."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    half = guard_cases.TRANS_HALF
    area = db.DBox(column * PITCH - half, row * PITCH - half,
                   column * PITCH + half, row * PITCH + half).to_itype(layout.dbu)
    shapes = top.shapes(layout.layer(*spec))
    for shape in list(shapes.each_touching(area)):
        shapes.erase(shape)
    layout.write(path)
    return path


@pytest.mark.parametrize("spec, missing", [
    (kit.TRANS, "no collector or base contact"),
    (guard.NSD_BLOCK, "no base contact"),
    (kit.ACTIV, "no collector contact"),
])
def test_unit_without_a_terminal_contact_is_not_a_dummy(tmp_path, spec, missing):
    result = guard.check(strip(draw(tmp_path), spec, 3, 3))
    assert result.active == 5
    named = unit_findings(result, 3, 3)
    assert any(text.endswith(f"{missing} found in the unit's TRANS area, counted as an active "
                             f"unit") for text in named), named


@pytest.mark.parametrize("offset", [(0.05, 0.0), (-0.05, 0.0), (0.0, 0.05), (0.0, -0.05)])
def test_neighbour_at_the_tolerance_passes(tmp_path, offset):
    result = guard.check(draw(tmp_path, shift={(0, 1): offset}))
    assert result.passed, messages(result)


@pytest.mark.parametrize("offset", [(0.055, 0.0), (-0.055, 0.0), (0.0, 0.055), (0.0, -0.055)])
def test_neighbour_just_past_the_tolerance_fails(tmp_path, offset):
    result = guard.check(draw(tmp_path, shift={(0, 1): offset}))
    texts = messages(result)
    assert any("off the site grid" in text for text in texts), texts
    named = unit_findings(result, 1, 1)
    assert len(named) == 1 and "left" in named[0], texts


# pitch inference

@pytest.mark.parametrize("columns, odd", [
    ([0.0, 7.1, 14.2, 21.4], 3),
    ([0.0, 7.2, 14.3, 21.4], 0),
])
def test_odd_column_is_off_the_grid_in_either_order(tmp_path, columns, odd):
    result = guard.check(draw(tmp_path, columns=columns))
    assert result.pitch[0] == pytest.approx(7.1)
    off = [text for text in messages(result) if "off the site grid" in text]
    assert len(off) == 4, messages(result)
    assert all(text.startswith(f"({columns[odd]:.3f}, ") for text in off)


@pytest.mark.parametrize("columns", [[0.0, 7.1, 14.3], [0.0, 7.2, 14.3]])
def test_equally_common_spacings_cannot_give_a_pitch(tmp_path, columns):
    path = draw(tmp_path, sites=3, active=1, columns=columns)
    with pytest.raises(guard.GuardError, match="equally common"):
        guard.check(path)


@pytest.mark.parametrize("columns", [[0.0, 7.1, 14.25], [0.0, 7.15, 14.25]])
def test_spacings_within_the_tolerance_count_as_one(tmp_path, columns):
    result = guard.check(draw(tmp_path, sites=3, active=1, columns=columns))
    assert result.passed, messages(result)
    assert result.pitch[0] == pytest.approx(7.1)


def test_single_unit_is_no_array(tmp_path):
    path = draw(tmp_path, sites=1, active=1)
    with pytest.raises(guard.GuardError, match=r"no array found in guard_case: 1 HBT outside "
                                               r"any array at \(0\.000, 0\.000\) um"):
        guard.check(path)
    completed = run(path)
    assert completed.returncode == 2
    assert "PASS" not in completed.stdout


def test_single_column_gives_no_grid(tmp_path):
    path = draw(tmp_path, sites=3, active=1, columns=[0.0, 0.0, 0.0])
    with pytest.raises(guard.GuardError, match="cannot infer the site pitch in x"):
        guard.check(path)


# arrays among other HBTs

REPLICA = (88.0, 30.0)


def beside(distance, side):
    """A point `distance` um right of row 1 or above column 2 of the 4 x 4 case."""
    edge = 3 * PITCH
    return (edge + distance, PITCH) if side == "right" else (2 * PITCH, edge + distance)


@pytest.mark.parametrize("tied", ["CBE", "E", ""])
def test_array_with_a_lone_hbt_passes(tmp_path, tied):
    result = guard.check(draw(tmp_path, sites=10, active=8, lone=[(*REPLICA, tied)]))
    assert result.passed, messages(result)
    assert len(result.arrays) == 1
    assert (result.active, result.dummies) == (64, 36)
    assert result.lone == [pytest.approx(REPLICA)]


def test_lone_hbt_is_reported_on_the_cli(tmp_path):
    completed = run(draw(tmp_path, sites=10, active=8, lone=[(*REPLICA, "CBE")]))
    assert completed.returncode == 0, completed.stdout
    lines = completed.stdout.splitlines()
    assert "1 HBT outside any array at (88.000, 30.000) um, not judged as an array unit" in lines
    assert lines[-1].startswith("guard: PASS guard_case, 64 active units, 36 dummies")


def test_lone_hbt_does_not_excuse_an_open_ring(tmp_path):
    result = guard.check(draw(tmp_path, sites=10, active=8, gap=("top", 0.5),
                              lone=[(*REPLICA, "CBE")]))
    texts = messages(result)
    assert len(texts) == 1 and "ring open" in texts[0], texts
    assert "100 of 100" in texts[0]


@pytest.mark.parametrize("side", ["right", "top"])
def test_tied_hbt_on_the_next_site_is_a_dummy(tmp_path, side):
    result = guard.check(draw(tmp_path, lone=[(*beside(PITCH, side), "CBE")]))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (4, 13)
    assert result.lone == []


@pytest.mark.parametrize("side", ["right", "top"])
def test_untied_hbt_on_the_next_site_is_an_active_unit(tmp_path, side):
    x, y = beside(PITCH, side)
    result = guard.check(draw(tmp_path, lone=[(x, y, "")]))
    assert result.lone == []
    assert result.active == 5
    texts = messages(result)
    assert len(texts) == 1, texts
    assert texts[0].startswith(f"({x:.3f}, {y:.3f}) um: active unit has no occupied neighbour")


@pytest.mark.parametrize("side", ["right", "top"])
def test_hbt_at_the_cluster_bound_joins_the_array(tmp_path, side):
    x, y = beside(1.5 * PITCH, side)
    result = guard.check(draw(tmp_path, lone=[(x, y, "CBE")]))
    assert result.lone == []
    assert [array.units for array in result.arrays] == [17]
    texts = messages(result)
    assert f"({x:.3f}, {y:.3f}) um: emitter window off the site grid" in texts
    assert any("encloses the whole array of 17 units" in text and "1 of 17 emitter windows are "
               "left out" in text for text in texts), texts


@pytest.mark.parametrize("side", ["right", "top"])
def test_hbt_one_grid_step_past_the_cluster_bound_stays_apart(tmp_path, side):
    x, y = beside(1.5 * PITCH + kit.GRID, side)
    result = guard.check(draw(tmp_path, lone=[(x, y, "")]))
    assert result.passed, messages(result)
    assert [array.units for array in result.arrays] == [16]
    assert result.lone == [pytest.approx((x, y))]


def test_two_lone_hbts_and_no_array_fail(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("replicas")
    for x, y in [(0.0, 0.0), (40.0, 25.0)]:
        guard_cases.draw_lone(cell, x, y)
    path = str(tmp_path / "replicas.gds")
    layout.write(path)
    completed = run(path)
    assert completed.returncode == 2
    assert "no array found in replicas: 2 HBTs outside any array at (0.000, 0.000), " \
        "(40.000, 25.000) um" in completed.stdout


# two arrays in one cell

SMALL = {"sites": 4, "active": 2}
LARGE = {"sites": 6, "active": 4}
ORDERS = [pytest.param(small_left, small_first,
                       id=f"small-{'left' if small_left else 'right'}-"
                          f"{'first' if small_first else 'last'}")
          for small_left in (True, False) for small_first in (True, False)]


def two_arrays(tmp_path, small_left, small_first, small=None, **options):
    """The 4 x 4 and the 6 x 6 case side by side; returns the path and the small array's origin.

    The right array sits 25 um clear of the left one and off its grid in y.
    """
    left, right = (SMALL, LARGE) if small_left else (LARGE, SMALL)
    origins = [(0.0, 0.0), ((left["sites"] - 1) * PITCH + 25.0, 3.3)]
    placed = [dict(left, origin=origins[0]), dict(right, origin=origins[1])]
    index = 0 if small_left else 1
    placed[index].update(small or {})
    if small_first != small_left:
        placed.reverse()
    path = guard_cases.block(str(tmp_path / "block.gds"), placed, **options)
    return path, origins[index]


@pytest.mark.parametrize("small_left, small_first", ORDERS)
def test_two_arrays_of_unequal_size_pass(tmp_path, small_left, small_first):
    path, _ = two_arrays(tmp_path, small_left, small_first)
    result = guard.check(path)
    assert result.passed, messages(result)
    assert sorted((array.units, array.active, array.dummies) for array in result.arrays) == \
        [(16, 4, 12), (36, 16, 20)]
    assert all(array.pitch == pytest.approx((PITCH, PITCH)) for array in result.arrays)
    assert result.lone == []


@pytest.mark.parametrize("small_left, small_first", ORDERS)
def test_open_ring_of_the_smaller_array_is_named(tmp_path, small_left, small_first):
    path, (x0, y0) = two_arrays(tmp_path, small_left, small_first, small={"gap": ("right", 0.5)})
    result = guard.check(path)
    texts = messages(result)
    assert len(texts) == 1, texts
    assert f"ring open around the array of 16 units from ({x0:.3f}, {y0:.3f}) to " \
        f"({x0 + 3 * PITCH:.3f}, {y0 + 3 * PITCH:.3f}) um, gap 0.500 um" in texts[0]
    assert "16 of 16" in texts[0]
    finding = result.findings[0]
    assert finding.x == pytest.approx(x0 + 3 * PITCH + PITCH / 2 + 1.0 + 1.0)
    assert finding.y == pytest.approx(y0 + 1.5 * PITCH)


def test_two_arrays_in_one_ring_fail(tmp_path):
    path, _ = two_arrays(tmp_path, True, True, shared_ring=True)
    result = guard.check(path)
    texts = messages(result)
    assert len(texts) == 2, texts
    assert all("has no closed ring of its own" in text for text in texts)
    assert texts[0].startswith("array of 16 units") and "encloses the array of 36" in texts[0]
    assert texts[1].startswith("array of 36 units") and "encloses the array of 16" in texts[1]


def test_two_arrays_on_the_cli(tmp_path):
    path, _ = two_arrays(tmp_path, True, True, lone=[(30.0, 60.0, "CBE")])
    completed = run(path)
    assert completed.returncode == 0, completed.stdout
    lines = completed.stdout.splitlines()
    assert "array of 16 units from (0.000, 0.000) to (21.300, 21.300) um: 4 active units, " \
        "12 dummies, pitch 7.100 x 7.100 um" in lines
    assert "array of 36 units from (46.300, 3.300) to (81.800, 38.800) um: 16 active units, " \
        "20 dummies, pitch 7.100 x 7.100 um" in lines
    assert "1 HBT outside any array at (30.000, 60.000) um, not judged as an array unit" in lines
    assert lines[-1] == "guard: PASS guard_block, 2 arrays, 20 active units, 32 dummies, " \
        "substrate rings closed"


# unreadable input

def test_missing_file_fails(tmp_path):
    completed = run(tmp_path / "absent.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stdout
    assert "guard: FAIL" in completed.stdout
    assert "PASS" not in completed.stdout


def test_garbled_file_fails(tmp_path):
    completed = run(guard_cases.garbled(str(tmp_path / "garbled.gds")))
    assert completed.returncode == 2
    assert "cannot read" in completed.stdout
    assert "PASS" not in completed.stdout


def test_empty_file_fails(tmp_path):
    path = tmp_path / "empty.gds"
    path.write_bytes(b"")
    completed = run(path)
    assert completed.returncode == 2
    assert "PASS" not in completed.stdout


def test_layout_without_cells_fails(tmp_path):
    path = str(tmp_path / "nocell.gds")
    db.Layout().write(path)
    with pytest.raises(guard.GuardError, match="no top cell"):
        guard.check(path)


def test_layout_without_units_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("blank")
    kit.box(cell, kit.METAL1, 0, 0, 1, 1)
    path = str(tmp_path / "blank.gds")
    layout.write(path)
    completed = run(path)
    assert completed.returncode == 2
    assert "no units found" in completed.stdout


def test_several_top_cells_need_a_name(tmp_path):
    path = draw(tmp_path)
    layout = db.Layout()
    layout.read(path)
    layout.create_cell("stray")
    layout.write(path)
    with pytest.raises(guard.GuardError, match="several top cells"):
        guard.check(path)
    completed = run(path, "--cell", "guard_case")
    assert completed.returncode == 0, completed.stdout
    assert guard.check(path, "guard_case").passed


def test_top_cell_named_after_the_file_is_taken(tmp_path):
    path = draw(tmp_path, name="guard_case")
    layout = db.Layout()
    layout.read(path)
    layout.create_cell("stray")
    layout.write(path)
    result = guard.check(path)
    assert result.cell == "guard_case" and result.passed, messages(result)


def test_unknown_cell_name_fails(tmp_path):
    completed = run(draw(tmp_path), "--cell", "hbt_array_16")
    assert completed.returncode == 2
    assert "no cell named hbt_array_16" in completed.stdout


# real npn13G2 PCells drawn by KLayout with the kit library

@pytest.fixture(scope="module")
def pcell_cases(tmp_path_factory):
    klayout = shutil.which("klayout")
    assert klayout, "klayout is not on PATH"
    kit_folder = kit.klayout_path()
    assert os.path.isdir(kit_folder), f"kit KLayout folder {kit_folder} is missing"
    folder = tmp_path_factory.mktemp("pcell")
    completed = subprocess.run(
        [klayout, "-zz", "-r", str(ROOT / "tests" / "cases" / "guard_cases.py"),
         "-rd", f"out={folder}"],
        capture_output=True, text=True,
        env={**os.environ, "KLAYOUT_PATH": kit_folder})
    assert completed.returncode == 0, completed.stdout + completed.stderr
    for case in guard_cases.PCELL_CASES:
        assert (folder / f"{case}.gds").is_file(), f"klayout wrote no {case}.gds"
    return folder


@pytest.mark.parametrize("case", ["closed", "flat"])
def test_pcell_array_passes(pcell_cases, case):
    path = pcell_cases / f"{case}.gds"
    layout = db.Layout()
    layout.read(str(path))
    names = {cell.name for cell in layout.each_cell()}
    assert ("npn13G2" in names) == (case == "closed"), names
    result = guard.check(str(path))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (1, 8)


def test_pcell_array_with_unit_ties_passes(pcell_cases):
    result = guard.check(str(pcell_cases / "closed_unit_ties.gds"))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (1, 8)


@pytest.mark.parametrize("case", ["open", "open_unit_ties"])
def test_pcell_array_open_ring_fails(pcell_cases, case):
    result = guard.check(str(pcell_cases / f"{case}.gds"))
    texts = messages(result)
    assert len(texts) == 1 and "ring open" in texts[0], texts


def test_pcell_array_untied_dummy_fails(pcell_cases):
    result = guard.check(str(pcell_cases / "untied.gds"))
    assert unit_findings(result, 0, 1), messages(result)


@pytest.mark.parametrize("case", ["emitter", "half"])
def test_pcell_array_partly_tied_dummy_fails(pcell_cases, case):
    result = guard.check(str(pcell_cases / f"{case}.gds"))
    assert (result.active, result.dummies) == (2, 7)
    named = unit_findings(result, 0, 1)
    assert any("no occupied neighbour" in text and "left" in text for text in named), named
    notes = [text for text in named if "tied to the substrate ring" in text]
    assert len(notes) == (case == "half"), named
    if notes:
        assert "base and emitter tied to the substrate ring but collector not" in notes[0]


def test_pcell_array_with_a_grounded_emitter_passes(pcell_cases):
    result = guard.check(str(pcell_cases / "grounded.gds"))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (1, 8)


def test_pcell_array_missing_corner_fails(pcell_cases):
    result = guard.check(str(pcell_cases / "missing.gds"))
    named = unit_findings(result, 1, 1)
    assert len(named) == 1 and "top-right side" in named[0], messages(result)


def test_pcell_array_with_a_lone_hbt_passes(pcell_cases):
    result = guard.check(str(pcell_cases / "lone.gds"))
    assert result.passed, messages(result)
    assert (result.active, result.dummies) == (1, 8)
    assert result.lone == [pytest.approx((40.0, 3.0))]
