import os
import pathlib
import re

import pytest

from turlix import gradient, merge, netlist
from turlix.layout import hbt_array
from turlix.rules import kit_lvs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/gradient"
KIT = gradient.KIT_MODELS.parent
LOOP = (CASES / "loop.spice").read_text()
TWO_UNITS = {"Q1": [0.99, 0.995], "Q2": [1.0, 1.0], "Q3": [1.005, 1.01], "Q4": [1.0, 0.98]}
KIT_ELEMENTS = [("Qnpn13G2", 1.0), ("Rsub", 1.0), ("Csub", 1.0), ("Rt", 1.0)]


def positions(centroid_cases, name):
    _, _, run_dir, _ = centroid_cases[name]
    return gradient.read_positions("hbt_array_4", kit_lvs.outputs(f"{name}.gds", run_dir)[1])


def merged_of(text=LOOP, factors=TWO_UNITS):
    return gradient.merged_scalings(text, factors)


def units_of(text=LOOP, factors=TWO_UNITS):
    return gradient.unit_scalings(text, "muldiv", factors)


# the kit's subcircuit

def test_elements_of_the_kit_card():
    assert gradient.kit_elements() == KIT_ELEMENTS


def test_a_card_without_the_subcircuit_or_with_an_unread_m_fails(tmp_path):
    with pytest.raises(gradient.GradientError, match="no HBT model file"):
        gradient.kit_elements(tmp_path / "none.lib")
    card = tmp_path / "card.lib"
    card.write_text(".subckt npn13G2l c b e bn\nQ1 c b e bn npn m=1\n.ends npn13G2l\n")
    with pytest.raises(gradient.GradientError, match="no element"):
        gradient.kit_elements(card)
    card.write_text(".subckt npn13G2 c b e bn\n.param Nx=1\nQ1 c b e s t vbic dtemp=dtemp m=mult\n"
                    "Rt t 0 R = 1e9\n.ends npn13G2\n")
    with pytest.raises(gradient.GradientError, match="not a number"):
        gradient.kit_elements(card)


def test_own_m_of_an_element_is_kept(tmp_path):
    card = tmp_path / "card.lib"
    card.write_text("* a card\n.subckt npn13G2 c b e bn\n.param Nx=1\nQ1 c b e s t vbic dtemp=dtemp m=2\n"
                    "+ area=1\n.model vbic npn\n+ is=1e-18\nRt t 0 R = 1e9\n.ends npn13G2\n")
    assert gradient.kit_elements(card) == [("Q1", 2.0), ("Rt", 1.0)]
    assert gradient.element_paths("Xmerged_Q1_1", gradient.kit_elements(card)) == [
        ("q.xdut.xmerged_q1_1.q1", 2.0), ("r.xdut.xmerged_q1_1.rt", 1.0)]


# positions and factors

def test_a_gradient_of_zero_moves_nothing(centroid_cases):
    found = positions(centroid_cases, "row_major")
    factors = gradient.junction_factors(found, (0.0, 0.0))
    assert all(value == 1 for values in factors.values() for value in values)
    design, _ = netlist.loop_nets("hbt_array_4")
    assert gradient.predicted_shift_pct(design, factors) == 0


# by hand, with g = 1e-4 per um along x and y: the six units' centre is (20, 0) um, so
# Q1 gets 0.998 and 1.002, Q2 1.003, Q3 0.997, Q4 0.999 and 1.001; Iz goes with
# A3 A4 / (A1 A2) = 0.997 / 1.003 of its plain value
UNEQUAL = {"Q1": [(0, 0), (40, 0)], "Q2": [(20, 30)], "Q3": [(20, -30)], "Q4": [(10, 0), (30, 0)]}


def test_factor_sums_over_unequal_positions():
    factors = gradient.junction_factors(UNEQUAL)
    assert factors["Q1"] == pytest.approx([0.998, 1.002])
    assert factors["Q4"] == pytest.approx([0.999, 1.001])
    assert gradient.junction_areas(factors) == pytest.approx({"Q1": 2.0, "Q2": 1.003, "Q3": 0.997, "Q4": 2.0})
    design, _ = netlist.loop_nets("muldiv")
    assert gradient.predicted_shift_pct(design, factors) == pytest.approx(100 * (0.997 / 1.003 - 1))


def test_factor_sums_with_the_single_units_swapped():
    swapped = dict(UNEQUAL, Q2=UNEQUAL["Q3"], Q3=UNEQUAL["Q2"])
    factors = gradient.junction_factors(swapped)
    assert gradient.junction_areas(factors) == pytest.approx({"Q1": 2.0, "Q2": 0.997, "Q3": 1.003, "Q4": 2.0})
    design, _ = netlist.loop_nets("muldiv")
    assert gradient.predicted_shift_pct(design, factors) == pytest.approx(100 * (1.003 / 0.997 - 1))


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


# the merged copy

def test_each_junction_is_one_instance_with_its_count_and_its_sum():
    text, scalings = merged_of()
    assert [(s.instance, s.junction, s.plain) for s in scalings] == [
        ("Xmerged_Q1_1", "Q1", 2), ("Xmerged_Q2_1", "Q2", 2), ("Xmerged_Q3_1", "Q3", 2), ("Xmerged_Q4_1", "Q4", 2)]
    assert [s.moved for s in scalings] == pytest.approx([1.985, 2.0, 2.015, 1.98])
    lines = text.splitlines()
    assert "Xmerged_Q1_1 kc a VSS VSS npn13g2 nx=1 selft=0 m=2" in lines
    assert "X10 rd rd VSS VSS npn13g2 nx=1" in lines
    assert not any(line.startswith(("X1 ", "X9 ")) for line in lines)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X2 kc a VSS", "X2 kc q VSS"), "belongs to no junction"),
    (lambda text: text.replace("X2 kc a VSS", "X2 kc a__label6xt0 VSS"), "merges to 2 instances"),
    (lambda text: text.replace("X8 uc c VSS VSS npn13g2 nx=1\n", ""), "1 units in the netlist and 2"),
    (lambda text: text.replace("X8 uc", "X11 uc c VSS VSS npn13g2 nx=1\nX8 uc"), "3 units in the netlist and 2"),
    (lambda text: text.replace("X3 yc b a VSS", "X3 yc b a"), "four nets"),
    (lambda text: text.replace(".ends\n", ""), "ends inside"),
])
def test_a_garbled_netlist_fails_the_merged_copy(change, message):
    with pytest.raises(gradient.GradientError, match=message):
        merged_of(change(LOOP))


def test_a_junction_that_the_database_lacks_fails():
    with pytest.raises(gradient.GradientError, match="Q4 that the layout's database does not"):
        merged_of(factors={name: values for name, values in TWO_UNITS.items() if name != "Q4"})
    with pytest.raises(gradient.GradientError, match="Q4 merges to 0 instances"):
        merged_of(LOOP.replace("X7 uc c VSS VSS npn13g2 nx=1\nX8 uc c VSS VSS npn13g2 nx=1\n", ""))


# the per-unit copy

def test_every_loop_unit_gets_its_own_factor_and_its_self_heating_off():
    text, scalings = units_of()
    # the text stays but for selft = 0 on each loop unit, as on the merged copy's instances
    assert text == merge.self_heating_off(LOOP, [f"X{k}" for k in range(1, 9)])
    assert text.count(" selft=0") == 8
    assert [s.instance for s in scalings] == [f"X{k}" for k in range(1, 9)]
    assert all(s.plain == 1.0 for s in scalings)
    by_junction = {}
    for s in scalings:
        by_junction.setdefault(s.junction, []).append(s.moved)
    assert by_junction == TWO_UNITS


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X2 kc a VSS", "X2 kc q VSS"), "belongs to no junction"),
    (lambda text: text.replace("X2 kc a VSS", "X2 kc a__label6xt0 VSS"), "belongs to no junction"),
    (lambda text: text.replace("X3 yc b a VSS", "X3 yc b a"), "four nets"),
    (lambda text: text.replace("X8 uc c VSS VSS npn13g2 nx=1\n", ""), "fewer units"),
    (lambda text: text.replace("X8 uc", "X11 uc c VSS VSS npn13g2 nx=1\nX8 uc"), "more units"),
    (lambda text: text.replace("X5 zc b c VSS npn13g2 nx=1", "X5 zc b c VSS npn13g2 nx=1 m=2"), "one unit a line"),
    (lambda text: text.replace(".subckt muldiv", ".subckt other"), "no .subckt muldiv"),
    (lambda text: text.replace(".ends\n", ""), "ends inside a .subckt"),
    (lambda text: text.replace("R0 a", ".subckt inner a\nR0 a").replace("C0 b", ".ends inner\nC0 b"), "not flat"),
])
def test_a_garbled_netlist_fails_the_per_unit_copy(change, message):
    with pytest.raises(gradient.GradientError, match=message):
        units_of(change(LOOP))


def test_continuation_lines_are_joined():
    _, scalings = units_of(LOOP.replace("X1 kc a VSS VSS npn13g2 nx=1", "X1 kc a VSS VSS\n+ npn13g2 nx=1"))
    assert scalings[0].instance == "X1"


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(gradient.GradientError):
        gradient.read_netlist(tmp_path / "none.spice")


# the deck

def test_the_deck_sets_the_plain_areas_then_the_moved_ones():
    scalings = [gradient.Scaling("Xmerged_Q1_1", "Q1", 16, 15.96592), gradient.Scaling("X7", "Q4", 1.0, 1.00213)]
    lines = gradient.deck_lines("header.spice", "cells.spice", "muldiv", scalings, KIT_ELEMENTS)
    plain = lines.index("wrdata plain.dat i(vz)")
    moved = lines.index("wrdata moved.dat i(vz)")
    alters = [index for index, line in enumerate(lines) if line.startswith("alter ")]
    assert len(alters) == 16
    assert lines[alters[0]] == "alter @q.xdut.xmerged_q1_1.qnpn13g2[m]=16"
    assert lines[alters[3]] == "alter @r.xdut.xmerged_q1_1.rt[m]=16"
    assert lines[alters[7]] == "alter @r.xdut.x7.rt[m]=1"
    assert lines[alters[8]] == "alter @q.xdut.xmerged_q1_1.qnpn13g2[m]=15.96592"
    assert lines[alters[15]] == "alter @r.xdut.x7.rt[m]=1.00213"
    assert alters[7] < lines.index("op") < plain < alters[8] and alters[15] < moved


# the copies simulated: the muldiv loop with ideal sources and two units a junction, in
# sites of 7.1 um, once row by row and once point-symmetric about the centre
IDEAL = (CASES / "ideal_loop.spice").read_text()
ROWS = {"Q1": [(-1, -3), (1, -3)], "Q2": [(-1, -1), (1, -1)], "Q3": [(-1, 1), (1, 1)], "Q4": [(-1, 3), (1, 3)]}
SYMMETRIC = {"Q1": [(-1, -3), (1, 3)], "Q2": [(1, -1), (-1, 1)], "Q3": [(1, -3), (-1, 3)], "Q4": [(-1, -1), (1, 1)]}

# by hand: rows 3 and 1 sites of 7.1 um below and above the centre
ROW_PAIR = [1 + 1e-4 * hbt_array.PITCH_Y * k for k in (-3, -1, 1, 3)]


@pytest.fixture
def ideal_header(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(KIT))
    header = tmp_path / "header.spice"
    header.write_text(f".lib {gradient.KIT_MODELS}/cornerHBT.lib hbt_typ\n.temp 27\n.param vdd=3.3\n")
    return header


def sites_um(sites):
    return {name: [(x * hbt_array.PITCH_X, y * hbt_array.PITCH_Y) for x, y in points] for name, points in sites.items()}


def simulated(folder, header, sites, slope, form):
    return gradient.measure(folder / form, header, IDEAL, "muldiv", "muldiv", sites_um(sites), form, slope)


@pytest.mark.parametrize("form", [gradient.MERGED, gradient.UNITS])
@pytest.mark.parametrize("sites, slope, moves", [
    (ROWS, (0.0, 1e-4), True),
    (ROWS, (1e-4, 0.0), False),
    (SYMMETRIC, (0.0, 1e-4), False),
    (SYMMETRIC, (1e-4, 0.0), False),
    (ROWS, (0.0, 0.0), False),
])
def test_the_simulated_copy_moves_as_eqn_5_says(tmp_path, ideal_header, form, sites, slope, moves):
    shift = simulated(tmp_path, ideal_header, sites, slope, form)
    if moves:
        assert shift.predicted_pct == pytest.approx(100 * (ROW_PAIR[2] * ROW_PAIR[3] / (ROW_PAIR[0] * ROW_PAIR[1]) - 1))
        # each unit carries 10 uA here, eight times the density of the 16-unit block, and
        # the shift read 0.996 of eqn. 5 in both forms
        assert 0.99 < shift.pct / shift.predicted_pct < 1.0
    else:
        assert shift.predicted_pct == pytest.approx(0, abs=1e-12)
        assert abs(shift.pct) < 1e-5
    if slope == (0.0, 0.0):
        # the second op starts from the first one's solution, so it ends within the
        # solver's tolerance of it rather than on the same bits
        assert shift.moved == pytest.approx(shift.plain, rel=1e-9)


@pytest.mark.parametrize("sites", [ROWS, SYMMETRIC])
def test_merged_and_per_unit_copies_agree(tmp_path, ideal_header, sites):
    joined = simulated(tmp_path, ideal_header, sites, gradient.SLOPE_PER_UM, gradient.MERGED)
    units = simulated(tmp_path, ideal_header, sites, gradient.SLOPE_PER_UM, gradient.UNITS)
    assert joined.predicted_pct == units.predicted_pct
    assert joined.areas == units.areas
    scale = abs(simulated(tmp_path / "rows", ideal_header, ROWS, gradient.SLOPE_PER_UM, gradient.UNITS).pct)
    assert scale > 0.1
    assert abs(joined.pct - units.pct) < gradient.FORMS_TOLERANCE * scale


def test_the_altered_areas_equal_areas_written_in_the_copy(tmp_path, ideal_header):
    found = sites_um(ROWS)
    shift = gradient.measure(tmp_path / "altered", ideal_header, IDEAL, "muldiv", "muldiv", found)
    text, scalings = gradient.merged_scalings(IDEAL, gradient.junction_factors(found))
    for scaling in scalings:
        text = re.sub(rf"^({scaling.instance} .*) m=2$", rf"\1 m={scaling.moved:.12g}", text, flags=re.MULTILINE)
    assert text.count(" m=2\n") == 0
    written, again = gradient.operating_points(tmp_path / "written", ideal_header, text, "muldiv", [],
                                               gradient.kit_elements())
    assert written == again
    assert shift.moved == pytest.approx(written, rel=1e-9)
    assert abs(shift.moved / shift.plain - 1) > 1e-3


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


def forms(compiled, reference):
    return {"signed_shift_pct": compiled, "reference_signed_shift_pct": reference}


def test_forms_difference_takes_the_greater_of_both_placements_in_both_orders():
    units = forms(1e-7, 0.5)
    assert gradient.forms_difference(forms(1e-7 + 2e-5, 0.5 + 1e-5), units) == pytest.approx(4e-5)
    assert gradient.forms_difference(forms(1e-7 + 1e-5, 0.5 - 2e-5), units) == pytest.approx(4e-5)


def test_forms_just_past_the_tolerance_read_past_it():
    difference = gradient.forms_difference(forms(0.0, 0.5 + 0.5 * 1.01e-4), forms(0.0, 0.5))
    assert difference > gradient.FORMS_TOLERANCE
    assert gradient.forms_difference(forms(0.0, 0.5 + 0.5 * 0.99e-4), forms(0.0, 0.5)) < gradient.FORMS_TOLERANCE


def test_forms_without_a_row_major_shift_fail():
    with pytest.raises(gradient.GradientError):
        gradient.forms_difference(forms(0.0, 0.1), forms(0.0, 0.0))


# the command

@pytest.fixture
def environment(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(f".lib {gradient.KIT_MODELS}/cornerHBT.lib hbt_typ\n.temp 27\n")
    (tmp_path / "cells.spice").write_text(LOOP)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return tmp_path


def test_command_without_environment_fails(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert gradient.main([]) == 2


def test_command_with_a_missing_database_fails(environment, capsys):
    assert gradient.main(["--compiled-lvsdb", str(environment / "compiled.lvsdb"),
                          "--reference-lvsdb", str(environment / "reference.lvsdb")]) == 1
    assert "compiled.lvsdb" in capsys.readouterr().err
    garbled = environment / "garbled.lvsdb"
    garbled.write_text("#%lvsdb-klayout\nJ(\n W(muldiv\n")
    assert gradient.main(["--compiled-lvsdb", str(garbled), "--reference-lvsdb", str(environment / "reference.lvsdb")]) == 1
    assert "garbled.lvsdb" in capsys.readouterr().err


def test_command_with_a_missing_netlist_or_header_fails(environment, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(environment / "none.spice"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(environment / "none.spice"))
    assert gradient.main([]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_command_with_mismatch_models_fails(environment, capsys):
    (environment / "header.spice").write_text(f".lib {gradient.KIT_MODELS}/cornerHBT.lib hbt_typ_mismatch\n")
    assert gradient.main(["--forms"]) == 1
    assert "mismatch" in capsys.readouterr().err
