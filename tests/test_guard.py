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
    result = guard.check(draw(tmp_path, untied=[(3, 3)]))
    assert result.active == 5
    named = unit_findings(result, 3, 3)
    assert len(named) == 1 and "right" in named[0], messages(result)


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


def test_single_unit_gives_no_grid(tmp_path):
    path = draw(tmp_path, sites=1, active=1)
    with pytest.raises(guard.GuardError, match="cannot infer the site pitch"):
        guard.check(path)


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
        capture_output=True, text=True, timeout=300,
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


def test_pcell_array_open_ring_fails(pcell_cases):
    result = guard.check(str(pcell_cases / "open.gds"))
    texts = messages(result)
    assert len(texts) == 1 and "ring open" in texts[0], texts


def test_pcell_array_untied_dummy_fails(pcell_cases):
    result = guard.check(str(pcell_cases / "untied.gds"))
    assert unit_findings(result, 0, 1), messages(result)


def test_pcell_array_missing_corner_fails(pcell_cases):
    result = guard.check(str(pcell_cases / "missing.gds"))
    named = unit_findings(result, 1, 1)
    assert len(named) == 1 and "top-right side" in named[0], messages(result)
