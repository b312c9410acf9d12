import fractions

import pytest

from designs import muldiv
from turlix import netlist, placement
from turlix.layout import hbt_array
from turlix.rules import centroid, kit_lvs

F = fractions.Fraction
NETS = {"Q1": ("C1", "B1", "E1"), "Q2": ("C2", "B2", "E2"), "Q3": ("C3", "B3", "E3"), "Q4": ("C4", "B4", "E4")}


def judged(centroid_cases, name):
    _, _, run_dir, _ = centroid_cases[name]
    windows = centroid.read_windows(kit_lvs.outputs(f"{name}.gds", run_dir)[1], "hbt_array_4")
    design, nets = netlist.loop_nets("hbt_array_4")
    return windows, centroid.judge(design, nets, windows)


def window(junction, x, y, area=F(63, 1000)):
    return centroid.Window(f"{junction}_{x}_{y}", NETS[junction], area, F(x), F(y))


def test_the_interleave_passes(centroid_cases):
    windows, result = judged(centroid_cases, "common")
    assert len(windows) == 16
    assert result.passed
    assert result.loops["muldiv"][2] == 0


def test_a_swap_inside_the_clockwise_set_keeps_both_centroids(centroid_cases):
    _, result = judged(centroid_cases, "swap_q1_q2")
    assert result.passed


# one unit moved by one site, in the clockwise set and in the counter-clockwise set:
# 7.1 um over 8 units, whichever set moves
@pytest.mark.parametrize("name", ["moved_q1", "moved_q3"])
def test_a_unit_moved_by_one_site_fails(centroid_cases, name):
    _, result = judged(centroid_cases, name)
    assert not result.passed
    assert result.loops["muldiv"][2] == pytest.approx(hbt_array.PITCH_Y / 8)


def test_the_row_major_placement_fails_by_the_site_grid(centroid_cases):
    # by hand from the placement's sites: a window sits at the PCell origin, so a
    # set's centroid is the pitch times its units' mean column and row
    _, result = judged(centroid_cases, "row_major")
    assert not result.passed
    plan = placement.row_major(muldiv.design(4))
    column, row = plan.centroid([0, 1])
    clockwise, counter, distance = result.loops["muldiv"]
    assert float(clockwise[0]) == pytest.approx(column * hbt_array.PITCH_X, abs=1e-9)
    assert float(clockwise[1]) == pytest.approx(row * hbt_array.PITCH_Y, abs=1e-9)
    column, row = plan.centroid([2, 3])
    assert float(counter[1]) == pytest.approx(row * hbt_array.PITCH_Y, abs=1e-9)
    assert distance == pytest.approx(2 * hbt_array.PITCH_Y)          # two rows apart


# the limit is one grid step, 5 nm, as a distance: 5 nm along x and 3 nm by 4 nm
# pass, a tenth of a nanometre more fails, whichever set is off. Each set has two
# equal windows, so moving one by twice the offset moves its set's centroid by it.
@pytest.mark.parametrize("off", ["Q1", "Q3"])
@pytest.mark.parametrize("dx, dy, passed", [(F(5, 1000), 0, True), (F(3, 1000), F(4, 1000), True),
                                            (F(51, 10000), 0, False), (F(3, 1000), F(41, 10000), False)])
def test_the_grid_step_limit(off, dx, dy, passed):
    windows = [window(name, 10 + 2 * dx, 20 + 2 * dy) if name == off else window(name, 10, 20)
               for name in NETS]
    result = centroid.judge(muldiv.design(1), NETS, windows)
    assert result.passed is passed
    assert result.loops["muldiv"][2] == pytest.approx(float((dx * dx + dy * dy) ** 0.5 if dy else dx))


def test_areas_weigh_the_centroid():
    # Q1 has a window twice as large at x = 0 and Q2 one at x = 3: their centroid is at 1
    windows = [window("Q1", 0, 0, F(2)), window("Q2", 3, 0, F(1)), window("Q3", 1, 0), window("Q4", 1, 0)]
    result = centroid.judge(muldiv.design(1), NETS, windows)
    assert result.loops["muldiv"][0] == (1, 0)
    assert result.passed


def test_a_window_on_no_junction_fails():
    windows = [window(name, 0, 0) for name in NETS]
    windows.append(centroid.Window("stray", ("C1", "B1", "E9"), F(1), F(0), F(0)))
    result = centroid.judge(muldiv.design(1), NETS, windows)
    assert any("belongs to no junction" in error for error in result.errors)


def test_a_replica_is_listed_and_a_junction_without_windows_fails():
    windows = [window(name, 0, 0) for name in ("Q1", "Q2", "Q3")]
    windows.append(centroid.Window("QR", ("RD", "RD", "VSS"), F(1), F(50), F(50)))
    result = centroid.judge(muldiv.design(1), NETS, windows, outside={("RD", "RD", "VSS"): 1})
    assert result.replicas == {("RD", "RD", "VSS"): 1}
    assert "junction Q4 has no emitter window" in result.errors


def test_polygon_moments_of_a_rectangle():
    area, x, y = centroid._polygon_moments([(0, 0), (0, 900), (70, 900), (70, 0)], 0.001)
    assert (area, x, y) == (F(63, 1000), F(35, 1000), F(45, 100))


def test_a_missing_or_garbled_database_fails(tmp_path, centroid_cases):
    with pytest.raises(centroid.ExtractionError):
        centroid.read_windows(tmp_path / "none.lvsdb", "hbt_array_4")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n nonsense\n")
    with pytest.raises(centroid.ExtractionError):
        centroid.read_windows(garbled, "hbt_array_4")
    assert centroid.main(["hbt_array_4", str(garbled)]) == 1
    _, _, run_dir, _ = centroid_cases["common"]
    with pytest.raises(centroid.ExtractionError):
        centroid.read_windows(kit_lvs.outputs("common.gds", run_dir)[1], "hbt_array_16")


def test_exit_status_of_the_command(centroid_cases):
    runs = {name: kit_lvs.outputs(f"{name}.gds", case[2])[1] for name, case in centroid_cases.items()}
    assert centroid.main(["hbt_array_4", str(runs["common"])]) == 0
    assert centroid.main(["hbt_array_4", str(runs["row_major"])]) == 1
