import concurrent.futures
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases" / "latchup"))

import latchup_cases as cases  # noqa: E402
from turlix.rules import kit_drc, latchup  # noqa: E402

# the check finds the farthest point to 1 nm; the tests allow the 5 nm asked of it
EXACT = 0.005

LAST_LINE = re.compile(r"latchup: (PASS|FAIL) case, worst N\+ distance (\d+\.\d{3}) um "
                       r"at \((-?\d+\.\d{3}), (-?\d+\.\d{3})\) um")


def run(path, *extra):
    return subprocess.run([sys.executable, "-m", "turlix.rules.latchup", str(path), *extra],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


def worst(result):
    area = result.worst
    return area.distance, area.x, area.y


# limit

def test_bar_just_inside_passes(tmp_path):
    result = latchup.check(cases.threshold(tmp_path / "case.gds", 19.9))
    assert result.passed
    assert result.worst.distance == pytest.approx(19.9, abs=EXACT)
    assert result.worst.x == pytest.approx(21.9, abs=EXACT)


def test_bar_just_past_fails(tmp_path):
    result = latchup.check(cases.threshold(tmp_path / "case.gds", 20.1))
    assert not result.passed
    assert len(result.violations) == 1
    assert result.worst.distance == pytest.approx(20.1, abs=EXACT)
    assert result.worst.x == pytest.approx(22.1, abs=EXACT)


def test_diagonal_by_pythagoras(tmp_path):
    # far corner 12 um right of and 5 um above the tie's corner at (12, 42)
    result = latchup.check(cases.diagonal(tmp_path / "case.gds"))
    assert result.passed
    assert worst(result) == pytest.approx((13.0, 24.0, 47.0), abs=EXACT)


def test_long_bar_fails_at_its_far_end(tmp_path):
    result = latchup.check(cases.long_bar(tmp_path / "case.gds"))
    assert not result.passed
    assert result.worst.distance == pytest.approx(30.0, abs=EXACT)
    assert result.worst.x == pytest.approx(32.0, abs=EXACT)


# worst of several

@pytest.mark.parametrize("left, right", [(15.0, 8.0), (8.0, 15.0)])
def test_worst_area_is_picked(tmp_path, left, right):
    result = latchup.check(cases.pair(tmp_path / "case.gds", left, right))
    assert result.passed
    assert len(result.areas) == 2
    assert result.worst.distance == pytest.approx(15.0, abs=EXACT)
    assert result.worst.x == pytest.approx(-15.0 if left > right else 17.0, abs=EXACT)


@pytest.mark.parametrize("left, right", [(25.0, 22.0), (22.0, 25.0)])
def test_every_area_past_the_limit_is_listed(tmp_path, left, right):
    result = latchup.check(cases.pair(tmp_path / "case.gds", left, right))
    assert not result.passed
    assert sorted(area.distance for area in result.violations) == pytest.approx([22.0, 25.0], abs=EXACT)
    assert result.worst.distance == pytest.approx(25.0, abs=EXACT)


@pytest.mark.parametrize("left, right", [(6.0, 9.0), (9.0, 6.0)])
def test_nearest_tie_is_picked(tmp_path, left, right):
    result = latchup.check(cases.two_ties(tmp_path / "case.gds", left, right))
    assert result.worst.distance == pytest.approx(min(left, right) + cases.DOT, abs=EXACT)


# what counts as N+ and as a tie

@pytest.mark.parametrize("well", sorted(cases.WELLS))
def test_nplus_in_a_well_is_not_counted(tmp_path, well):
    result = latchup.check(cases.in_well(tmp_path / "case.gds", cases.WELLS[well]))
    assert result.passed
    assert len(result.areas) == 1
    assert result.worst.distance == pytest.approx(10.0, abs=EXACT)


def test_nsd_block_is_not_nplus(tmp_path):
    result = latchup.check(cases.blocked(tmp_path / "case.gds"))
    assert result.passed
    assert result.areas == []


def test_uncontacted_p_plus_is_no_tie(tmp_path):
    result = latchup.check(cases.uncontacted(tmp_path / "case.gds"))
    assert not result.passed
    assert result.worst.distance == pytest.approx(29.0, abs=EXACT)


@pytest.mark.parametrize("draw", [cases.no_tie, cases.bare])
def test_nplus_without_any_tie_fails(tmp_path, draw):
    done = run(draw(tmp_path / "case.gds"))
    assert done.returncode == 1, done.stdout
    assert done.stdout.splitlines()[-1] == "latchup: FAIL case, 1 N+ area and no contacted p+ tie"


def test_no_nplus_passes(tmp_path):
    done = run(cases.substrate_free(tmp_path / "case.gds"))
    assert done.returncode == 0, done.stdout
    assert done.stdout.splitlines()[-1] == "latchup: PASS case, no N+ area outside a well"


# command line

def test_command_line_pass(tmp_path):
    done = run(cases.threshold(tmp_path / "case.gds", 19.9), "--cell", "case")
    assert done.returncode == 0, done.stdout + done.stderr
    lines = done.stdout.splitlines()
    assert len(lines) == 1
    match = LAST_LINE.fullmatch(lines[0])
    assert match and match.group(1) == "PASS", lines[0]
    assert float(match.group(2)) == pytest.approx(19.9, abs=EXACT)


def test_command_line_fail(tmp_path):
    done = run(cases.pair(tmp_path / "case.gds", 22.0, 25.0))
    assert done.returncode == 1, done.stdout + done.stderr
    *areas, last = done.stdout.splitlines()
    assert len(areas) == 2
    assert "25.000 um from the nearest tie" in areas[0]
    assert "22.000 um from the nearest tie" in areas[1]
    match = LAST_LINE.match(last)
    assert match and match.group(1) == "FAIL", last
    assert last.endswith(", 2 beyond 20 um")


def test_missing_file_fails(tmp_path):
    done = run(tmp_path / "nokit.gds")
    assert done.returncode == 2
    assert "no such file" in done.stdout
    assert done.stdout.splitlines()[-1] == "latchup: FAIL"


@pytest.mark.parametrize("kind", ["text", "truncated"])
def test_garbled_file_fails(tmp_path, kind):
    path = tmp_path / "garbled.gds"
    if kind == "text":
        path.write_text("nokit\n")
    else:
        whole = cases.threshold(tmp_path / "whole.gds", 19.9).read_bytes()
        path.write_bytes(whole[: len(whole) // 2])
    done = run(path)
    assert done.returncode == 2, done.stdout
    assert done.stdout.splitlines()[-1] == "latchup: FAIL"


def test_unknown_cell_fails(tmp_path):
    done = run(cases.threshold(tmp_path / "case.gds", 19.9), "--cell", "nokit")
    assert done.returncode == 2
    assert done.stdout.splitlines()[-1] == "latchup: FAIL"


# second source: the kit's deck

KIT_CASES = {
    "inside": (cases.threshold, 19.9),
    "past": (cases.threshold, 20.1),
    "long_bar": (cases.long_bar,),
    "uncontacted": (cases.uncontacted,),
    "angled": (cases.angled, 21.0, 22.5),
    "no_tie": (cases.no_tie,),
    "bare": (cases.bare,),
}


@pytest.fixture(scope="module")
def kit_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup_kit")

    def deck(name):
        draw, *arguments = KIT_CASES[name]
        path = draw(folder / f"{name}.gds", *arguments)
        return name, (path, kit_drc.run(path, ["latchup"], folder / f"run_{name}"))

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        return dict(pool.map(deck, KIT_CASES))


# the kit flags an N+ area only when no part of it touches the ties sized by 20 um, and it
# takes uncontacted p+ as a tie; its octagon sizing reaches 21.6 um at 22.5 degrees
@pytest.mark.parametrize("name, own, kit", [
    ("inside", True, True),
    ("past", False, False),
    ("long_bar", False, True),
    ("uncontacted", False, True),
    ("angled", False, True),
    ("no_tie", False, True),
    ("bare", False, False),
])
def test_kit_verdict(kit_runs, name, own, kit):
    path, markers = kit_runs[name]
    assert latchup.check(path).passed == own
    assert ("LU.b" not in markers) == kit, markers


def test_kit_marks_the_bar_past_the_limit(kit_runs):
    path, markers = kit_runs["past"]
    area = latchup.check(path).areas[0]
    assert list(markers) == ["LU.b"]
    assert [box.to_s() for box in markers["LU.b"]] == [area.box.to_s()]


def test_kit_run_without_layout_fails(tmp_path):
    with pytest.raises(kit_drc.KitDrcError, match="missing layout"):
        kit_drc.run(tmp_path / "nokit.gds", ["latchup"], tmp_path / "run")


def test_kit_run_of_unknown_table_fails(tmp_path):
    path = cases.threshold(tmp_path / "case.gds", 19.9)
    with pytest.raises(kit_drc.KitDrcError, match="no table nokit"):
        kit_drc.run(path, ["nokit"], tmp_path / "run")


def test_kit_run_of_garbled_layout_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_text("nokit\n")
    with pytest.raises(kit_drc.KitDrcError, match="no verdict"):
        kit_drc.run(path, ["latchup"], tmp_path / "run")


def test_kit_report_that_cannot_be_read_fails(tmp_path):
    report = tmp_path / "case.lyrdb"
    report.write_text("<report-database><top-cell>case</top-cell><items><item>"
                      "<category>'LU.b'</category><cell>case</cell><values>"
                      "<value>nokit: (0,0;1,1)</value></values></item></items></report-database>")
    with pytest.raises(kit_drc.KitDrcError, match="cannot be read"):
        kit_drc.markers(report)
