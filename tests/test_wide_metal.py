import os
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases" / "wide_metal"))

import wide_metal_cases as cases  # noqa: E402
from turlix.layout import kit  # noqa: E402
from turlix.rules import kit_drc, wide_metal  # noqa: E402

STEP = cases.STEP
RULE = {rule.name: rule for rule in wide_metal.RULES}
THRESHOLDS = [(rule.name, case) for rule in wide_metal.RULES for case in cases.threshold_cases(rule.name)]
THRESHOLD_CASES = [case for _, case in THRESHOLDS]
COMPARED = cases.all_cases()

# the deck's sep finds no gap whose far side is wide as well, because there the edges of
# the wide part lie on the metal's own edges and shield the pair
KIT_MISSES = {"notch_under", "twin_Metal1", "twin_Metal2", "twin_TopMetal2"}


def judge(tmp_path, case):
    return wide_metal.check(str(cases.write(tmp_path / f"{case.name}.gds", case)))


def run(path, *extra):
    return subprocess.run([sys.executable, "-m", "turlix.rules.wide_metal", str(path), *extra],
                          capture_output=True, text=True, cwd=ROOT,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})


def failed(result):
    return {gap.rule for gap in result.violations}


def line(result, name):
    return next(line for line in result.lines if line.rule.name == name)


def draw(path, shapes):
    """Write one cell of (layer, polygon points in um) pairs."""
    layout = kit.new_layout()
    cell = layout.create_cell(path.stem)
    for spec, points in shapes:
        cell.shapes(layout.layer(*spec)).insert(db.DPolygon([db.DPoint(x, y) for x, y in points]))
    layout.write(str(path))
    return path


# thresholds of every rule

@pytest.mark.parametrize("name, case", THRESHOLDS, ids=[case.name for case in THRESHOLD_CASES])
def test_threshold(tmp_path, name, case):
    result = judge(tmp_path, case)
    assert failed(result) == case.fails, [str(gap) for gap in result.violations]

    rule, checked = RULE[name], line(result, name)
    kind = case.name.rsplit("_", 2)[1:]
    if kind == ["width", "at"]:
        assert not checked.wide
    elif kind == ["run", "at"]:
        assert checked.wide and checked.least is None
    elif kind == ["space", "at"]:
        assert checked.least.space == pytest.approx(rule.space, abs=1e-9)
    else:
        gap, = result.violations
        assert gap.space == pytest.approx(rule.space - STEP, abs=1e-9)
        if kind == ["run", "past"]:
            assert gap.run == pytest.approx(rule.run + STEP, abs=1e-9)


# least of several spaces

@pytest.mark.parametrize("case", cases.neighbour_cases(), ids=lambda case: case.name)
def test_the_least_space_is_picked(tmp_path, case):
    result = judge(tmp_path, case)
    least = line(result, "M1.e").least
    above = case.name.endswith("above")
    if case.fails:
        assert sorted(gap.space for gap in result.violations) == [0.2, 0.21]
        assert least.space == 0.2
        assert least.y == (1.1 if above else -0.1)
    else:
        assert not result.violations
        assert least.space == 0.25
        assert least.y == (1.125 if above else -0.125)


@pytest.mark.parametrize("case", cases.twin_cases(), ids=lambda case: case.name)
def test_a_gap_between_two_wide_lines_counts_once(tmp_path, case):
    rule = RULE[next(iter(case.fails))]
    result = judge(tmp_path, case)
    assert [(gap.rule, gap.space) for gap in result.violations] == [(rule.name, round(rule.space - STEP, 3))]


# notch of one polygon

def test_a_narrow_notch_fails(tmp_path):
    result = judge(tmp_path, cases.notch_case("notch_under", 0.235, True))
    assert [(gap.rule, gap.space, gap.run) for gap in result.violations] == [("M2.e", 0.235, 2.5)]


def test_a_notch_at_the_rule_passes(tmp_path):
    result = judge(tmp_path, cases.notch_case("notch_at", 0.24, False))
    assert result.passed
    assert line(result, "M2.e").least.space == 0.24


# hand-checked figures

def test_hand_checked_horizontal_gap(tmp_path):
    case = next(case for case in cases.hand_cases() if case.name == "hand_horizontal")
    gap, = judge(tmp_path, case).violations
    assert (gap.rule, gap.layer, gap.space, gap.run, gap.x, gap.y) == ("M3.e", "Metal3", 0.23, 5.0, 5.5, 1.115)


def test_hand_checked_vertical_gap(tmp_path):
    case = next(case for case in cases.hand_cases() if case.name == "hand_vertical")
    gap, = judge(tmp_path, case).violations
    assert (gap.rule, gap.layer, gap.space, gap.run, gap.x, gap.y) == ("M1.e", "Metal1", 0.2, 6.0, -0.1, 7.0)


# TopMetal2 under the inductor marker

def test_top_metal2_under_the_inductor_marker_is_not_wide(tmp_path):
    result = judge(tmp_path, cases.inductor_case())
    assert result.passed
    assert not line(result, "TM2.bR").wide


# command line

def test_cli_passes(tmp_path):
    case = next(case for case in THRESHOLD_CASES if case.name == "M1_e_space_at")
    done = run(cases.write(tmp_path / "pass.gds", case))
    lines = done.stdout.splitlines()
    assert done.returncode == 0, done.stdout + done.stderr
    assert len(lines) == len(wide_metal.RULES) + 1
    assert lines[0].startswith("M1.e") and "least 0.220 um" in lines[0]
    assert "no wide line" in lines[1]
    assert lines[-1].startswith("wide-metal: PASS M1_e_space_at,")


def test_cli_fails_and_names_the_place(tmp_path):
    case = next(case for case in cases.hand_cases() if case.name == "hand_horizontal")
    done = run(cases.write(tmp_path / "fail.gds", case))
    lines = done.stdout.splitlines()
    assert done.returncode == 1, done.stdout + done.stderr
    assert lines[-2] == "(5.500, 1.115) um: M3.e on Metal3, space 0.230 um under 0.24 um, run 5.000 um"
    assert lines[-1] == "wide-metal: FAIL hand_horizontal, 1 violation"


def test_cli_no_neighbour(tmp_path):
    path = draw(tmp_path / "alone.gds", [(kit.METAL2, [(0, 0), (0, 1), (5, 1), (5, 0)])])
    done = run(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "M2.e   Metal2    wide > 0.39 um, run > 1 um, space >= 0.24 um: no neighbour within 2 um" \
        in done.stdout.splitlines()


# input that cannot be measured

def test_a_missing_file_is_an_error(tmp_path):
    done = run(tmp_path / "missing.gds")
    assert done.returncode == 2
    assert "no such file" in done.stdout
    assert done.stdout.splitlines()[-1] == "wide-metal: FAIL"


def test_a_garbled_file_is_an_error(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03" + b"not a stream file" * 8)
    done = run(path)
    assert done.returncode == 2
    assert done.stdout.splitlines()[-1] == "wide-metal: FAIL"


def test_an_unknown_cell_is_an_error(tmp_path):
    case = next(case for case in THRESHOLD_CASES if case.name == "M1_e_space_at")
    done = run(cases.write(tmp_path / "cell.gds", case), "--cell", "nokit")
    assert done.returncode == 2
    assert "no cell named nokit" in done.stdout


def test_an_angled_edge_on_a_metal_is_an_error(tmp_path):
    path = draw(tmp_path / "angled.gds", [(kit.METAL2, [(0, 0), (0, 1), (4, 1), (5, 0)])])
    done = run(path)
    assert done.returncode == 2
    assert "Metal2 has an edge at an angle from (4.000, 1.000) to (5.000, 0.000) um" in done.stdout
    with pytest.raises(wide_metal.LayoutError):
        wide_metal.check(str(path))


def test_an_angled_edge_on_another_layer_is_not_measured(tmp_path):
    path = draw(tmp_path / "activ.gds", [(kit.ACTIV, [(0, 0), (0, 1), (4, 1), (5, 0)]),
                                          (kit.METAL1, [(0, 0), (0, 1), (5, 1), (5, 0)])])
    assert run(path).returncode == 0


# second source: the kit's deck on the same cases

@pytest.fixture(scope="module")
def verdicts(tmp_path_factory):
    """Rules failed in each case, by the own check and by the kit's deck, from one tiled layout."""
    folder = tmp_path_factory.mktemp("wide_metal_kit")
    path = folder / "wide_metal_cases.gds"
    extents = cases.write_tiled(path, COMPARED)
    markers = kit_drc.run(path, ["metal1", "metaln", "topmetal2"], folder / "run")
    own = wide_metal.check(str(path))

    # a marker belongs to the case whose extent, widened by the search window, holds its centre
    reach = max(rule.window for rule in wide_metal.RULES)
    owners = {name: extent.enlarged(reach, reach) for name, extent in extents.items()}

    def owner(x, y):
        found = [name for name, area in owners.items() if area.contains(db.DPoint(x, y))]
        assert len(found) == 1, f"marker at ({x:.3f}, {y:.3f}) um belongs to {found or 'no case'}"
        return found[0]

    kit = {name: set() for name in extents}
    for rule in RULE:
        for box in markers.get(rule, []):
            kit[owner(box.center().x, box.center().y)].add(rule)
    mine = {name: set() for name in extents}
    for gap in own.violations:
        mine[owner(gap.x, gap.y)].add(gap.rule)
    return mine, kit


@pytest.mark.parametrize("case", COMPARED, ids=lambda case: case.name)
def test_the_kit_deck_agrees(verdicts, case):
    mine, kit = verdicts
    assert mine[case.name] == case.fails
    assert kit[case.name] == (set() if case.name in KIT_MISSES else case.fails)
