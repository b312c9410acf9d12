import os
import pathlib
import re
import shutil

import pytest

from turlix import merge, netlist
from turlix.bench import spice
from turlix.bench.wrdata import column, read_table

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "merge"
KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
JUNCTIONS = {"Q1": ("IN", "IN", "VSS"), "Q2": ("OUT", "IN", "VSS")}
OUTSIDE = {("RD", "RD", "VSS"): 1}


def merged(name, draws=merge.KIT_DRAWS):
    return merge.merge((CASES / name).read_text(), draws, lambda cell: JUNCTIONS, lambda cell: OUTSIDE)


def hbt_lines(text):
    return [line for line in text.splitlines() if re.search(r"\bnpn13g2\b", line, re.IGNORECASE)]


# copy

def test_units_of_a_junction_become_one_instance():
    result = merged("loop.spice")
    assert [(item.junction, item.count) for item in result.merged] == [("Q1", 4), ("Q2", 4)]
    assert hbt_lines(result.text) == [
        "Xmerged_Q1_1 IN IN VSS VSS npn13g2 nx=1 m=4",
        "Xmerged_Q2_1 OUT IN VSS VSS npn13g2 nx=1 m=4",
        "X8 RD RD VSS VSS npn13g2 nx=1",
    ]
    assert [unit.name for unit in result.outside] == ["X8"]


def test_dummies_go_and_every_other_line_stays_byte_for_byte():
    source = (CASES / "loop.spice").read_text()
    result = merged("loop.spice")
    assert sorted(unit.name for unit in result.dummies) == ["X4", "X9"]
    kept = [line for line in source.splitlines(keepends=True) if not re.search(r"npn13g2", line)]
    copied = [line for line in result.text.splitlines(keepends=True) if not re.search(r"npn13g2", line)]
    assert copied == kept
    assert "+ w=10u l=1u pre_layout=0\n" in result.text


def test_junction_on_two_pieces_of_a_net_gives_two_instances():
    result = merged("split.spice")
    found = sorted((item.junction, item.nets, item.count) for item in result.merged)
    assert found == [
        ("Q1", ("IN", "IN", "VSS", "VSS"), 3),
        ("Q1", ("IN", "IN__b", "VSS", "VSS"), 1),
        ("Q2", ("OUT", "IN", "VSS", "VSS"), 2),
        ("Q2", ("OUT", "IN", "VSS__a_10_20", "VSS"), 2),
    ]
    assert len({item.name for item in result.merged}) == 4


def test_array_cell_merges_by_its_ports_and_drops_the_vss_dummies():
    result = merge.merge("\n".join(netlist.cell_lines("hbt_array_16")) + "\n")
    assert [(item.name, item.nets, item.count) for item in result.merged] == [
        (f"Xmerged_Q{index}_1", (f"C{index}", f"B{index}", f"E{index}", "VSS"), 16) for index in (1, 2, 3, 4)
    ]
    assert len(result.dummies) == 36 and not result.outside


def test_double_emitter_unit_stays_apart_and_m_adds_up():
    result = merged("double_emitter.spice")
    q2 = sorted((item.params["nx"], item.count) for item in result.merged if item.junction == "Q2")
    assert q2 == [("1", 4), ("2", 1)]
    assert "Xmerged_Q2_2 OUT IN VSS VSS npn13g2 nx=2 m=1" in hbt_lines(result.text)


def test_mismatch_form_carries_the_junction_draw_on_merged_hbts_alone():
    result = merged("loop.spice", merge.JUNCTION_DRAWS)
    lines = hbt_lines(result.text)
    assert lines[0] == "Xmerged_Q1_1 IN IN VSS VSS npn13g2 nx=1 mm_ok=0 m={4*agauss(1,0.1/sqrt(4),1)}"
    assert lines[2] == "X8 RD RD VSS VSS npn13g2 nx=1"
    assert result.text.count("mm_ok") == 2


def test_benches_switch_off_self_heating_of_merged_hbts_alone():
    text = (CASES / "loop.spice").read_text()
    lines = hbt_lines(merge.merge(text, merge.KIT_DRAWS, lambda cell: JUNCTIONS, lambda cell: OUTSIDE,
                                  self_heating=False).text)
    assert lines[0] == "Xmerged_Q1_1 IN IN VSS VSS npn13g2 nx=1 selft=0 m=4"
    assert lines[2] == "X8 RD RD VSS VSS npn13g2 nx=1"
    assert all("selft" not in line for line in hbt_lines(merged("loop.spice").text))
    assert merge.BENCH_SELF_HEATING is False


def test_self_heating_off_on_named_units_alone():
    text = (CASES / "loop.spice").read_text()
    names = [line.split()[0] for line in hbt_lines(text)][:2]
    changed = hbt_lines(merge.self_heating_off(text, names))
    assert [line.endswith(" selft=0") for line in changed].count(True) == 2
    assert all(line.endswith(" selft=0") for line in changed[:2])


def test_self_heating_off_fails_on_a_missing_or_doubled_unit():
    text = (CASES / "loop.spice").read_text()
    with pytest.raises(merge.MergeError, match="no npn13G2 unit named xnone"):
        merge.self_heating_off(text, ["Xnone"])
    name = hbt_lines(text)[0].split()[0]
    with pytest.raises(merge.MergeError, match="already sets selft"):
        merge.self_heating_off(merge.self_heating_off(text, [name]), [name])


def test_junction_draw_for_16_and_900_units():
    assert merge.junction_draw(16) == "{16*agauss(1,0.1/sqrt(16),1)}"
    assert merge.junction_draw(900) == "{900*agauss(1,0.1/sqrt(900),1)}"


def test_area_sigma_is_the_kits():
    library = KIT / "models" / "sg13g2_hbt_mod_mismatch.lib"
    text = library.read_text(encoding="latin-1")
    body = text.split(".subckt npn13G2 ", 1)[1].split(".ends", 1)[0]
    found = re.search(r"qarea='agauss\(1,\s*([0-9.]+),", body)
    assert found, f"no qarea draw in the npn13G2 subcircuit of {library}"
    assert float(found.group(1)) == merge.KIT_AREA_SIGMA


def test_draws_off_in_both_copies():
    merged_text = merged("loop.spice", merge.NO_DRAWS).text
    assert all("mm_ok=0" in line for line in hbt_lines(merged_text))
    assert "Xmerged_Q2_1 OUT IN VSS VSS npn13g2 nx=1 mm_ok=0 m=4" in hbt_lines(merged_text)
    unmerged = merge.draws_off((CASES / "loop.spice").read_text())
    assert len(hbt_lines(unmerged)) == 11
    assert all(line.endswith(" mm_ok=0") for line in hbt_lines(unmerged))
    assert "sg13_hv_nmos ad=3.4p pd=20.68u as=1.9p ps=10.38u\n+ w=10u l=1u pre_layout=0\n" in unmerged


# failures

def test_hbt_on_no_junction_fails():
    with pytest.raises(merge.MergeError, match="X3 .* belongs to no junction"):
        merged("stray.spice")


def test_unreadable_line_fails():
    with pytest.raises(merge.MergeError, match="line 5: not a netlist line"):
        merged("garbled.spice")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(merge.MergeError, match="missing"):
        merge.read(tmp_path / "none.spice")


@pytest.mark.parametrize("text, message", [
    ("+ w=1u\n", "continuation with nothing"),
    (".subckt loop A\nX1 IN IN VSS npn13g2 nx=1\n.ends\n", "four nets"),
    (".subckt loop A\nX1 IN IN VSS VSS npn13g2 nx=two\n.ends\n", "not a number"),
    (".subckt loop A\nX1 IN IN VSS VSS npn13g2 m={2*x}\n.ends\n", "not a number"),
    (".subckt loop A\nX1 IN IN VSS VSS npn13g2\n", "ends inside"),
    (".ends\n", ".ends without"),
    ("X1 IN IN VSS VSS npn13g2\n", "outside every .subckt"),
    (".subckt loop A\nX1 VSS VSS VSS__a VSS npn13g2\n.ends\n", "belongs to no junction"),
    (".subckt loop A\nX1 IN IN VSS VSS npn13g2\nX1 OUT IN VSS VSS npn13g2\n.ends\n", "named twice"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(merge.MergeError, match=message):
        merge.merge(text, merge.KIT_DRAWS, lambda cell: JUNCTIONS, lambda cell: OUTSIDE)


def test_cell_without_a_loop_fails():
    with pytest.raises(merge.MergeError, match="no translinear loop"):
        merge.merge((CASES / "loop.spice").read_text())


def test_unknown_draws_fail():
    with pytest.raises(merge.MergeError, match="none of"):
        merged("loop.spice", "sometimes")


def test_command_line(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), "-o", str(tmp_path / "out.spice")]) == 1
    assert "FAIL" in capsys.readouterr().err


# merged and unmerged simulate alike

def output_current(folder, cells):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    folder.mkdir()
    (folder / "cells.spice").write_text(cells)
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    deck = folder / "deck.sp"
    deck.write_text(f"""merge: output of a two-junction loop
.lib {KIT}/models/cornerHBT.lib hbt_typ
.lib {KIT}/models/cornerMOShv.lib mos_tt
.include cells.spice
.options gmin=1e-15 reltol=1e-6
vdd vdd 0 3.3
iin 0 in 10u
vout out 0 1.0
xdut vdd 0 in out loop
.control
set wr_vecnames
option numdgt=12
op
wrdata out.dat i(vout)
.endc
.end
""")
    spice.run(deck)
    return column(read_table(folder / "out.dat"), "i(vout)")[-1]


@pytest.mark.parametrize("name", ["loop.spice", "split.spice"])
def test_merged_and_unmerged_loops_agree(tmp_path, name, monkeypatch):
    monkeypatch.setenv("PDK", "ihp-sg13g2")
    monkeypatch.setenv("SPICE_USERINIT_DIR", str(KIT))
    text = (CASES / name).read_text()
    units = output_current(tmp_path / "units", text)
    joined = output_current(tmp_path / "merged", merged(name).text)
    assert abs(units) > 5e-6
    assert joined == pytest.approx(units, rel=1e-7)
