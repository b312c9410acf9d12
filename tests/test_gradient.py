import math
import os
import pathlib
import subprocess

import pytest

from turlix import gradient, netlist
from turlix.bench.wrdata import read_table
from turlix.layout import hbt_array
from turlix.rules import kit_lvs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gradient"
LOOP = (CASES / "loop.spice").read_text()
EMISSION = gradient.Emission(nf=1.018, tnf=0.00015, tnom=27.0)
TWO_UNITS = {"Q1": [0.99, 0.995], "Q2": [1.0, 1.0], "Q3": [1.005, 1.01], "Q4": [1.0, 0.98]}


def positions(centroid_cases, name):
    _, _, run_dir, _ = centroid_cases[name]
    return gradient.read_positions("hbt_array_4", kit_lvs.outputs(f"{name}.gds", run_dir)[1])


def copy_of(text=LOOP, factors=TWO_UNITS, temp_c=27.0):
    _, junction_nets = netlist.loop_nets("muldiv")
    return gradient.gradient_copy(text, "muldiv", junction_nets, factors, temp_c, EMISSION,
                                  netlist.outside_hbts("muldiv"))


# the unit's source

def test_thermal_voltage():
    # k/q = 86.17333 uV/K
    assert gradient.thermal_voltage(27) == pytest.approx(0.0258649, rel=1e-5)
    assert gradient.thermal_voltage(125) == pytest.approx(0.0343099, rel=1e-5)


# by hand: at 27 C, n = 1.018 and VT = 25.8649 mV; at 125 C, n = 1.018 (1 + 0.00015 * 98)
# = 1.0329646 and VT = 34.3099 mV; ln(1.00213) = 0.00212773
@pytest.mark.parametrize("temp_c, expected", [(27, -1.018 * 0.0258649 * 0.00212773),
                                              (125, -1.0329646 * 0.0343099 * 0.00212773)])
def test_source_value_at_one_unit(temp_c, expected):
    assert gradient.source_volts(1.00213, temp_c, EMISSION) == pytest.approx(expected, rel=1e-5)


def test_a_stronger_unit_gets_a_negative_source_and_a_weaker_one_a_positive():
    assert gradient.source_volts(1.01, 27, EMISSION) < 0 < gradient.source_volts(0.99, 27, EMISSION)
    assert gradient.source_volts(1.0, 27, EMISSION) == 0


def test_a_factor_past_zero_fails():
    with pytest.raises(gradient.GradientError):
        gradient.source_volts(-0.01, 27, EMISSION)


def test_emission_of_the_kit_card():
    assert gradient.read_emission() == EMISSION


def test_a_card_without_its_emission_fails(tmp_path):
    with pytest.raises(gradient.GradientError):
        gradient.read_emission(tmp_path / "none.lib")
    card = tmp_path / "card.lib"
    card.write_text(".subckt npn13G2 c b e bn\n.model x npn\n+ nf = 1.018\n+ tnom = 27\n.ends npn13G2\n"
                    ".subckt npn13G2l c b e bn\n+ tnf = 0.00015\n.ends npn13G2l\n")
    with pytest.raises(gradient.GradientError, match="tnf"):
        gradient.read_emission(card)


# a second simulation: the source against the same unit with its area scaled by m
@pytest.mark.parametrize("temp_c, vbe", [(27, 0.66), (125, 0.5)])
def test_the_source_scales_the_unit_as_its_area_does(tmp_path, temp_c, vbe):
    factor = 1.01
    deck = (CASES / "unit.spice").read_text().format(
        models=gradient.KIT_MODELS, temp=temp_c, factor=factor, vbe=vbe,
        source=gradient.source_volts(factor, temp_c, gradient.read_emission()))
    (tmp_path / "unit.sp").write_text(deck)
    run = subprocess.run(["ngspice", "-b", "unit.sp"], cwd=tmp_path, capture_output=True, text=True,
                         env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert run.returncode == 0, run.stdout + run.stderr
    table = read_table(tmp_path / "unit.dat")
    plain, area, source = (table[name][0] for name in ("i(vm0)", "i(vm1)", "i(vm2)"))
    assert 0.2e-6 < plain < 5e-6
    assert (area / plain - 1) / (factor - 1) == pytest.approx(1, abs=1e-3)
    # the Early term of VBIC's base charge makes the source about 1 % weaker than the area
    assert (source / plain - 1) / (factor - 1) == pytest.approx(1, abs=0.02)


# positions and factors

def test_a_gradient_of_zero_moves_nothing(centroid_cases):
    found = positions(centroid_cases, "row_major")
    factors = gradient.junction_factors(found, (0.0, 0.0))
    assert all(value == 1 for values in factors.values() for value in values)
    design, _ = netlist.loop_nets("hbt_array_4")
    assert gradient.predicted_shift_pct(design, factors) == 0
    text, sources = copy_of(factors={name: [1.0, 1.0] for name in TWO_UNITS})
    assert {volts for _, _, volts in sources.values()} == {0.0}


# by hand, for hbt_array_4: in the row-major placement junction j fills inner row j, so
# its units sit (j - 1.5) 7.1 um from the centre in y and at the centre on average in x;
# Iz goes with Is3 Is4 / (Is1 Is2)
ROW = [1 + 1e-4 * hbt_array.PITCH_Y * (j - 1.5) for j in range(4)]
ROW_MAJOR_Y_PCT = 100 * (ROW[2] * ROW[3] / (ROW[0] * ROW[1]) - 1)


@pytest.mark.parametrize("name, slope, expected", [
    ("row_major", (0.0, 1e-4), ROW_MAJOR_Y_PCT),
    ("row_major", (1e-4, 0.0), 0.0),
    ("row_major", (1e-4, 1e-4), ROW_MAJOR_Y_PCT),
    ("common", (0.0, 1e-4), 0.0),
    ("common", (1e-4, 0.0), 0.0),
    ("common", (1e-4, 1e-4), 0.0),
])
def test_predicted_shift_along_x_and_y(centroid_cases, name, slope, expected):
    design, _ = netlist.loop_nets("hbt_array_4")
    factors = gradient.junction_factors(positions(centroid_cases, name), slope)
    assert gradient.predicted_shift_pct(design, factors) == pytest.approx(expected, abs=1e-9)


def test_row_major_hand_value_is_a_rise():
    assert ROW_MAJOR_Y_PCT == pytest.approx(0.284, abs=0.001)


def test_positions_of_the_row_major_placement(centroid_cases):
    found = positions(centroid_cases, "row_major")
    assert {name: len(points) for name, points in found.items()} == {"Q1": 4, "Q2": 4, "Q3": 4, "Q4": 4}
    centre = gradient.array_centre(found)
    for j, name in enumerate(("Q1", "Q2", "Q3", "Q4")):
        assert all(y - centre[1] == pytest.approx(hbt_array.PITCH_Y * (j - 1.5), abs=1e-6) for _, y in found[name])


def test_a_missing_or_garbled_position_list_fails(tmp_path):
    with pytest.raises(gradient.GradientError):
        gradient.read_positions("hbt_array_4", tmp_path / "none.lvsdb")
    garbled = tmp_path / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n W(hbt_array_4\n")
    with pytest.raises(gradient.GradientError):
        gradient.read_positions("hbt_array_4", garbled)


# the netlist copy

def test_every_loop_unit_gets_its_source_and_nothing_else_changes():
    text, sources = copy_of()
    lines = text.splitlines()
    assert len(sources) == 8
    assert "X1 kc gradient_x1 VSS VSS npn13g2 nx=1" in lines
    assert f"Vgradient_x1 a gradient_x1 {gradient.source_volts(0.99, 27, EMISSION):.9e}" in lines
    assert "X5 zc gradient_x5 c VSS npn13g2 nx=1" in lines
    assert f"Vgradient_x6 b gradient_x6 {gradient.source_volts(1.01, 27, EMISSION):.9e}" in lines
    kept = [line for line in LOOP.splitlines() if not line.split()[0] in {f"X{k}" for k in range(1, 9)}]
    assert [line for line in lines if not line.startswith(("X1 ", "X2 ", "X3 ", "X4 ", "X5 ", "X6 ", "X7 ",
                                                             "X8 ", "Vgradient_"))] == kept


def test_each_junction_gets_its_own_factors():
    _, sources = copy_of()
    by_junction = {}
    for junction, factor, _ in sources.values():
        by_junction.setdefault(junction, []).append(factor)
    assert by_junction == TWO_UNITS


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X2 kc a VSS", "X2 kc a__label6xt0 VSS"), "belongs to no junction"),
    (lambda text: text.replace("X3 yc b a VSS", "X3 yc b a"), "four nets"),
    (lambda text: text.replace("X8 uc c VSS VSS npn13g2 nx=1\n", ""), "fewer units"),
    (lambda text: text.replace("X8 uc", "X11 uc c VSS VSS npn13g2 nx=1\nX8 uc"), "more units"),
    (lambda text: text.replace(".subckt muldiv", ".subckt other"), "no .subckt muldiv"),
    (lambda text: text.replace(".ends\n", ""), "ends inside a .subckt"),
    (lambda text: text.replace("R0 a", ".subckt inner a\nR0 a").replace("C0 b", ".ends inner\nC0 b"), "not flat"),
    (lambda text: text.replace("R0 a", "R0 gradient_x1"), "already has a net"),
])
def test_a_garbled_netlist_fails(change, message):
    with pytest.raises(gradient.GradientError, match=message):
        copy_of(change(LOOP))


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(gradient.GradientError):
        gradient.read_netlist(tmp_path / "none.spice")


def test_continuation_lines_are_joined():
    text, sources = copy_of(LOOP.replace("X1 kc a VSS VSS npn13g2 nx=1", "X1 kc a VSS VSS\n+ npn13g2 nx=1"))
    assert "X1 kc gradient_x1 VSS VSS npn13g2 nx=1" in text.splitlines()


# the copy simulated: the muldiv loop with ideal sources and two units a junction, in
# sites of 7.1 um, once row by row and once point-symmetric about the centre
IDEAL = (CASES / "ideal_loop.spice").read_text()
ROWS = {"Q1": [(-1, -3), (1, -3)], "Q2": [(-1, -1), (1, -1)], "Q3": [(-1, 1), (1, 1)], "Q4": [(-1, 3), (1, 3)]}
SYMMETRIC = {"Q1": [(-1, -3), (1, 3)], "Q2": [(1, -1), (-1, 1)], "Q3": [(1, -3), (-1, 3)], "Q4": [(-1, -1), (1, 1)]}

# by hand: rows 3 and 1 sites of 7.1 um below and above the centre
ROW_PAIR = [1 + 1e-4 * hbt_array.PITCH_Y * k for k in (-3, -1, 1, 3)]


def simulated(tmp_path, sites, slope):
    found = {name: [(x * hbt_array.PITCH_X, y * hbt_array.PITCH_Y) for x, y in points]
             for name, points in sites.items()}
    header = tmp_path / "header.spice"
    header.write_text(f".lib {gradient.KIT_MODELS}/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=3.3\n")
    return gradient.measure(tmp_path, header, IDEAL, "muldiv", found, 27.0, gradient.read_emission(), slope)


@pytest.mark.parametrize("sites, slope, moves", [
    (ROWS, (0.0, 1e-4), True),
    (ROWS, (1e-4, 0.0), False),
    (SYMMETRIC, (0.0, 1e-4), False),
    (SYMMETRIC, (1e-4, 0.0), False),
    (ROWS, (0.0, 0.0), False),
])
def test_the_simulated_copy_moves_as_eqn_5_says(tmp_path, sites, slope, moves):
    shift = simulated(tmp_path, sites, slope)
    if moves:
        assert shift.predicted_pct == pytest.approx(100 * (ROW_PAIR[2] * ROW_PAIR[3] / (ROW_PAIR[0] * ROW_PAIR[1]) - 1))
        assert 0.95 < shift.pct / shift.predicted_pct < 1.0
    else:
        assert shift.predicted_pct == pytest.approx(0, abs=1e-12)
        assert abs(shift.pct) < 1e-5
    if slope == (0.0, 0.0):
        # the second op starts from the first one's solution, so it ends within the
        # solver's tolerance of it rather than on the same bits
        assert shift.moved == pytest.approx(shift.plain, rel=1e-9)



# the figures

def shift(cell, plain, moved, predicted):
    return gradient.Shift(cell, plain, moved, predicted)


def test_figures_keep_each_placement_apart_in_both_orders():
    small = shift("muldiv", 20e-6, 20.0001e-6, 0.0)
    large = shift("muldiv_row_major", 20e-6, 19.9e-6, -0.48)
    figures = gradient.report(small, large)
    assert figures["shift_pct"] == pytest.approx(0.0005)
    assert figures["reference_shift_pct"] == pytest.approx(0.5)
    assert figures["reference_signed_shift_pct"] == pytest.approx(-0.5)
    assert figures["reference_agreement"] == pytest.approx(0.5 / 0.48)
    swapped = gradient.report(large, shift("muldiv", 20e-6, 20.0001e-6, 0.001))
    assert swapped["shift_pct"] == pytest.approx(0.5)
    assert swapped["reference_shift_pct"] == pytest.approx(0.0005)


def test_a_swapped_sign_reads_as_a_negative_agreement():
    figures = gradient.report(shift("muldiv", 20e-6, 20e-6, 0.0), shift("muldiv_row_major", 20e-6, 20.1e-6, -0.5))
    assert figures["reference_agreement"] == pytest.approx(-1)


def test_a_reference_that_predicts_nothing_fails():
    with pytest.raises(gradient.GradientError):
        gradient.report(shift("muldiv", 20e-6, 20e-6, 0.0), shift("muldiv_row_major", 20e-6, 20.1e-6, 0.0))


# the command

def test_command_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    assert gradient.main([]) == 2


def test_command_with_a_missing_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert gradient.main(["--compiled-lvsdb", str(tmp_path / "none.lvsdb")]) == 1
    monkeypatch.setenv("SIGNOFF_TEMP", "warm")
    assert gradient.main([]) == 1
