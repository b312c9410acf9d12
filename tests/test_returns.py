import math
import os
import pathlib
import subprocess
import sys

import klayout.db as db
import klayout.pex as pex
import pytest

from turlix import devices, kit_figures, netlist
from turlix.rules import returns
from turlix.sizing.muldiv import RETURN_ERROR_SHARE, TRANSFER_LIMIT

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases" / "returns"))

import cases  # noqa: E402

# x of the left strap of E3 in hbt_array_16
LEFT_E3 = -16.87
TYPICAL = returns.Resistances((0.110, 0.088, 0.088, 0.088, 0.088), (9.0, 9.0, 9.0, 9.0))


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "turlix.rules.returns", *map(str, arguments)],
                          capture_output=True, text=True, cwd=ROOT, env={**os.environ, "PYTHONPATH": str(ROOT)})


@pytest.fixture(scope="module")
def array(tmp_path_factory):
    """hbt_array_16 as make builds it, with pins on both straps of every net."""
    folder = tmp_path_factory.mktemp("returns")
    path = folder / "hbt_array_16.gds"
    env = {**os.environ, "TMPDIR": str(folder), "PYTHONPATH": str(ROOT),
           "KLAYOUT_PATH": str(pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout")}
    built = subprocess.run(["klayout", "-zz", "-r", "turlix/layout/build.py", "-rd", "cell=hbt_array_16",
                            "-rd", f"out={path}"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert built.returncode == 0, built.stdout + built.stderr
    return path


# hand values

def test_strap_resistance_is_sheet_resistance_times_squares():
    # 40 um of 0.4 um Metal5 between end ports 0.4 um long: 99 squares between the ports
    shapes, ports = cases.strap(None, 40.0, 0.4, [(0, 0, 0.4, 0.4), (39.6, 0, 40.0, 0.4)])
    network = pex.RNetExtractor(0.001).extract(returns.technology(TYPICAL), shapes, {}, ports)
    _, own = returns.solve(network, {(8, 1): 1e-6}, {(8, 0)})
    assert own[(8, 1)] == pytest.approx(0.088 * 99, rel=0.02)


def test_drop_is_current_times_resistance():
    shapes, ports = cases.strap(None, 20.0, 0.2, [(0, 0, 0.2, 0.2), (19.8, 0, 20.0, 0.2)])
    network = pex.RNetExtractor(0.001).extract(returns.technology(TYPICAL), shapes, {}, ports)
    potentials, own = returns.solve(network, {(8, 1): 2.5e-6}, {(8, 0)})
    assert own[(8, 1)] == pytest.approx(0.088 * 98, rel=0.02)
    assert potentials[(8, 1)] == pytest.approx(2.5e-6 * own[(8, 1)], rel=1e-9)


def test_via_resistance_is_the_kit_value_a_via():
    one = db.Region(db.Box(0, 0, 190, 190))
    shapes = {index: db.Region() for index in range(9)}
    shapes[6] = db.Region(db.Box(0, 0, 290, 290)).moved(-50, -50)
    shapes[7] = one
    shapes[8] = shapes[6].dup()
    pad = db.Polygon(db.Box(-50, -50, 240, 240))
    network = pex.RNetExtractor(0.001).extract(returns.technology(TYPICAL), shapes, {}, {6: [pad], 8: [pad]})
    _, own = returns.solve(network, {(8, 0): 1e-6}, {(6, 0)})
    assert own[(8, 0)] == pytest.approx(9.0, rel=0.02)


def test_error_is_the_loop_offset_over_n_vt():
    # -74.94 uV of offset at 27 C: expm1(-74.94e-6 / (1.023876 * 0.0258649)) = -0.2826 %
    ideality = devices.HbtFigures(*kit_figures.HBT[("typ", 27)]).ideality
    assert ideality == pytest.approx(1.023876)
    assert devices.thermal_voltage(27) == pytest.approx(0.0258649, abs=1e-7)
    variant = returns.loop_variant("high", {"Q1": junction(0.0), "Q2": junction(0.0), "Q3": junction(74.94e-6),
                                            "Q4": junction(0.0)}, LOOP)
    assert variant.offset == pytest.approx(-74.94e-6)
    assert variant.error == pytest.approx(-0.002826, abs=1e-6)


def test_bound_is_a_tenth_of_the_transfer_row():
    assert RETURN_ERROR_SHARE * TRANSFER_LIMIT == pytest.approx(0.003)


# verdict

LOOP = netlist.loop_nets("muldiv")[0].loops[0]


def junction(drop):
    return returns.Junction("Q", 1, [0.0], [0.0], [drop], [0.0])


def variant(name, error):
    return returns.Variant(name, {}, 0.0, error)


@pytest.mark.parametrize("error, passed", [(0.003, True), (0.00301, False), (-0.003, True), (-0.00301, False)])
def test_bound_holds_at_the_limit_and_fails_past_it(error, passed):
    result = returns.Result("cell", "pins", {"typical": variant("typical", 0.0), "high": variant("high", error)},
                            0.003)
    assert result.passed is passed


@pytest.mark.parametrize("order", [("typical", "high"), ("high", "typical")])
def test_worst_variant_is_picked_in_either_order(order):
    errors = {"typical": -0.001, "high": -0.0025}
    result = returns.Result("cell", "pins", {name: variant(name, errors[name]) for name in order}, 0.003)
    assert result.worst.name == "high"


@pytest.mark.parametrize("clockwise, counter, sign", [(2e-6, 1e-6, 1), (1e-6, 2e-6, -1)])
def test_larger_counter_clockwise_drop_lowers_iz(clockwise, counter, sign):
    junction = returns.Junction("Q", 1, [0.0], [0.0], [clockwise], [0.0])
    other = returns.Junction("Q", 1, [0.0], [0.0], [counter], [0.0])
    assert (junction.drop - other.drop) * sign > 0


def test_base_potential_below_the_pin_adds_to_the_drop():
    junction = returns.Junction("Q", 1, [0.0], [0.0], [10e-6], [-1e-6])
    assert junction.drop == pytest.approx(11e-6)


# layouts

def test_array_fed_from_both_sides_passes(array):
    result = returns.measure(array)
    assert result.passed, returns.report(result)
    assert {name for name in result.variants} == {"typical", "high"}
    assert all(junction.units == 16 for junction in result.worst.junctions.values())
    assert -0.0025 < result.worst.error < -0.0012


def test_array_fed_from_one_side_reads_lower(array, tmp_path):
    # the 2 um emitter straps keep even a one-sided feed inside the bound
    both = returns.measure(array).worst.error
    path = cases.edit(array, tmp_path / "one_side.gds", keep_pins=lambda x: x < 30)
    result = returns.measure(path, "hbt_array_16")
    assert result.worst.error < both - 0.0005
    assert result.passed


def test_array_fed_from_one_side_with_a_narrow_strap_fails(array, tmp_path):
    path = cases.edit(array, tmp_path / "one_side_cut.gds", keep_pins=lambda x: x < 30, strap=(LEFT_E3, 0.4))
    result = returns.measure(path, "hbt_array_16")
    assert not result.passed
    assert result.worst.error < -0.006


def test_strap_cut_in_width_on_one_side_fails(array, tmp_path):
    path = cases.edit(array, tmp_path / "cut.gds", strap=(LEFT_E3, 0.2))
    result = returns.measure(path, "hbt_array_16")
    assert not result.passed
    heavy = result.worst.junctions["Q3"]
    intact = returns.measure(array).worst.junctions["Q3"]
    assert max(heavy.emitter_resistance) > max(intact.emitter_resistance) + 3


def test_pins_of_the_pcells_are_not_the_cells(array):
    result = returns.measure(array)
    base = result.variants["typical"].junctions["Q1"].base_resistance
    assert min(base) > 1.0


def test_cli_pass_and_fail(array, tmp_path):
    passed = run(array)
    assert passed.returncode == 0, passed.stdout + passed.stderr
    assert passed.stdout.splitlines()[-1].startswith("returns: PASS hbt_array_16")
    failed = run(cases.edit(array, tmp_path / "one_side_cut.gds", keep_pins=lambda x: x < 30, strap=(LEFT_E3, 0.4)),
                 "--cell", "hbt_array_16")
    assert failed.returncode == 1, failed.stdout + failed.stderr
    assert failed.stdout.splitlines()[-1].startswith("returns: FAIL hbt_array_16")


def test_net_without_a_pin_fails(array, tmp_path):
    # the net names stay on the text purpose, the pin shapes go
    path = cases.edit(array, tmp_path / "no_pins.gds", keep_pins=lambda x: False, pin_layers=((67, 2),))
    with pytest.raises(returns.ReturnsError, match="has no pin"):
        returns.measure(path, "hbt_array_16")


def test_unit_off_every_junction_fails(array, tmp_path):
    # without its strap texts E3 is named by no label, so the Q3 units sit on no junction's nets
    path = cases.edit(array, tmp_path / "unnamed.gds", keep_pins=lambda x: abs(abs(x - 31.95) - 48.82) > 0.01)
    with pytest.raises(returns.ReturnsError, match="belongs to no junction"):
        returns.measure(path, "hbt_array_16")


def test_part_without_a_terminal_is_left_out():
    # a second strip with its own reference and no terminal changes nothing
    shapes, ports = cases.strap(None, 20.0, 0.2, [(0, 0, 0.2, 0.2), (19.8, 0, 20.0, 0.2)])
    alone = pex.RNetExtractor(0.001).extract(returns.technology(TYPICAL), shapes, {}, ports)
    expected = returns.solve(alone, {(8, 1): 2.5e-6}, {(8, 0)})
    shapes[8] = shapes[8] + db.Region(db.Box(0, 1000, 20000, 1200))
    ports[8].append(db.Polygon(db.Box(0, 1000, 200, 1200)))
    network = pex.RNetExtractor(0.001).extract(returns.technology(TYPICAL), shapes, {}, ports)
    found = returns.solve(network, {(8, 1): 2.5e-6}, {(8, 0), (8, 2)})
    assert found[0][(8, 1)] == pytest.approx(expected[0][(8, 1)], rel=1e-9)
    assert found[1][(8, 1)] == pytest.approx(expected[1][(8, 1)], rel=1e-9)


def test_terminal_without_a_path_fails():
    shapes, ports = cases.strap(None, 20.0, 0.2, [(0, 0, 0.2, 0.2)])
    shapes[8] = shapes[8] + db.Region(db.Box(30000, 0, 40000, 200))
    ports[8].append(db.Polygon(db.Box(39800, 0, 40000, 200)))
    network = pex.RNetExtractor(0.001).extract(returns.technology(TYPICAL), shapes, {}, ports)
    with pytest.raises(returns.ReturnsError, match="no path to a reference port"):
        returns.solve(network, {(8, 1): 1e-6}, {(8, 0)})


# inputs

def test_missing_gds_fails(tmp_path):
    completed = run(tmp_path / "none.gds")
    assert completed.returncode == 2
    assert "no such file" in completed.stdout


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    completed = run(path)
    assert completed.returncode == 2
    assert completed.stdout.splitlines()[-1] == "returns: FAIL"


def test_cell_without_a_loop_fails(tmp_path):
    layout = db.Layout()
    cell = layout.create_cell("mirror_p_1to1")
    cell.shapes(layout.layer(8, 0)).insert(db.Box(0, 0, 1000, 1000))
    path = tmp_path / "mirror_p_1to1.gds"
    layout.write(str(path))
    completed = run(path)
    assert completed.returncode == 2
    assert "has no translinear loop" in completed.stdout


def test_kit_table_is_read():
    found = returns.read_resistances()
    assert found["typical"] == TYPICAL
    assert found["high"].sheet == (0.135, 0.103, 0.103, 0.103, 0.103)
    assert found["high"].via == (20.0, 20.0, 20.0, 20.0)


def test_missing_kit_table_fails(tmp_path):
    with pytest.raises(returns.ReturnsError, match="missing"):
        returns.read_resistances(tmp_path / "none.tech")


def test_kit_table_without_a_via_fails(tmp_path):
    text = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / returns.MAGIC_TECH).read_text()
    path = tmp_path / "cut.tech"
    path.write_text("\n".join(line for line in text.splitlines() if "contact via4" not in line))
    with pytest.raises(returns.ReturnsError, match="no value for Via4"):
        returns.read_resistances(path)


def test_kit_table_without_the_high_section_fails(tmp_path):
    path = tmp_path / "typical.tech"
    path.write_text("variants (),(lvs)\n" + "".join(f" resist (allm{level})/metal{level} 88\n" for level in range(1, 6))
                    + "".join(f" contact via{level} 9000\n" for level in range(1, 5)))
    with pytest.raises(returns.ReturnsError, match=r"no 'variants \(hrhc\),\(hrlc\)' section"):
        returns.read_resistances(path)


FLOORPLAN = """| shelf | group | x (um) | y (um) | width (um) | height (um) |
|---|---|---|---|---|---|
| 4 | array | 0.000 | -324.650 | 94.840 | 90.450 |
"""


def edge_case(inside, outside):
    """Metal5 of one net, clipped to a 10 um frame, as the edge reference reads it."""
    frame = db.Box(0, 0, 10000, 10000)
    whole = {index: db.Region() for index in range(9)}
    for box in inside + outside:
        whole[8].insert(db.Box(*box))
    clipped = {index: region & db.Region(frame) for index, region in whole.items()}
    return returns.edge_ports(clipped, whole, frame, 50)


def test_metal_crossing_the_frame_is_a_port():
    ports = edge_case([(4000, 0, 5000, 9000)], [(4000, -2000, 5000, 0)])
    assert [polygon.bbox() for polygon in ports[8]] == [db.Box(4000, 0, 5000, 50)]


def test_metal_ending_on_the_frame_is_no_port():
    # the array's tracks end on its box, and were once taken as references
    assert edge_case([(0, 4000, 9000, 4300)], []) == {}
    assert edge_case([(0, 4000, 10000, 4300)], [(10000, 5000, 12000, 5300)]) == {}


def test_one_track_ending_and_one_crossing():
    ports = edge_case([(0, 4000, 10000, 4300), (0, 6000, 10000, 6300)], [(10000, 6000, 12000, 6300)])
    assert [polygon.bbox() for polygon in ports[8]] == [db.Box(9950, 6000, 10000, 6300)]


def test_floorplan_group_is_read(tmp_path):
    path = tmp_path / "plan.md"
    path.write_text(FLOORPLAN)
    box = returns.group_box(path, "array")
    assert (box.left, box.bottom, box.right, box.top) == pytest.approx((0.0, -324.65, 94.84, -234.2))


@pytest.mark.parametrize("text, message", [
    (FLOORPLAN.replace("| 94.840 |", "| wide |"), "can't be read"),
    (FLOORPLAN.replace("array", "mirror"), "0 rows of group array"),
    (FLOORPLAN + FLOORPLAN.splitlines()[-1] + "\n", "2 rows of group array"),
])
def test_floorplan_faults_fail(tmp_path, text, message):
    path = tmp_path / "plan.md"
    path.write_text(text)
    with pytest.raises(returns.ReturnsError, match=message):
        returns.group_box(path, "array")


def test_missing_floorplan_fails(tmp_path):
    with pytest.raises(returns.ReturnsError, match="no floorplan"):
        returns.group_box(tmp_path / "none.md", "array")
