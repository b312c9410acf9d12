import os
import pathlib
import shutil
import tomllib

import pytest

from turlix import merge, netlist
from turlix.bench import exactness, spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_LIBS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
CELL = "hbt_array_16"
HEADER = """\
* tt
.lib {kit}/cornerHBT.lib {hbt}
.option seed=1
.temp 27
.param vdd=3.3
"""
TABLE = "ic_Q1 ic_Q2 ic_Q3 ic_Q4\n2.0e-05 1.0e-05 2.0e-05 1.0e-05\n"


def row_limit():
    config = tomllib.loads((ROOT / "signoff" / "primitives.toml").read_text())
    rows = [row for row in config["spec"] if row["name"] == "merge_exactness"]
    assert len(rows) == 1
    assert rows[0]["figure"] == "exactness.error_pct"
    return rows[0]["max"]


def printed(line):
    name, _, value = line.partition(" = ")
    assert name == "error_pct"
    return float(value)


def currents(q1=20e-6, q2=10e-6, q3=20e-6, q4=10e-6):
    return {"Q1": q1, "Q2": q2, "Q3": q3, "Q4": q4}


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "header.spice").write_text(HEADER.format(kit=KIT_LIBS, hbt="hbt_typ"))
    (tmp_path / "cells.spice").write_text("\n".join(netlist.cell_lines(CELL)) + "\n")
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


# worst junction

def test_worst_of_unequal_errors_in_both_orders():
    plain = currents()
    assert exactness.worst_error(currents(q1=20.002e-6, q4=10.0005e-6), plain) == ("Q1", pytest.approx(1e-2))
    assert exactness.worst_error(currents(q1=20.0005e-6, q4=10.001e-6), plain) == ("Q4", pytest.approx(1e-2))


def test_low_merged_current_counts_as_much_as_high():
    plain = currents()
    assert exactness.worst_error(currents(q2=9.999e-6, q3=20.001e-6), plain) == ("Q2", pytest.approx(1e-2))
    assert exactness.worst_error(currents(q2=10.0005e-6, q3=19.998e-6), plain) == ("Q3", pytest.approx(1e-2))


def test_share_just_past_the_limit_is_printed_past_it():
    limit = row_limit()
    plain = currents()
    _, error = exactness.worst_error(currents(q3=20e-6 * (1 + 1.00001 * limit / 100)), plain)
    assert printed(exactness.figure_line(error)) > limit
    _, error = exactness.worst_error(currents(q3=20e-6 * (1 + 0.99999 * limit / 100)), plain)
    assert printed(exactness.figure_line(error)) < limit


def test_junctions_that_differ_fail():
    with pytest.raises(exactness.ExactnessError, match="junctions"):
        exactness.worst_error({"Q1": 1e-5}, currents())
    with pytest.raises(exactness.ExactnessError, match="not positive"):
        exactness.worst_error(currents(), currents(q2=0.0))


# output of a deck

def test_currents_are_read_by_junction(tmp_path):
    (tmp_path / "collector.dat").write_text(TABLE)
    assert exactness.read_currents(tmp_path / "collector.dat", ["Q1", "Q4"]) == {"Q1": 2e-5, "Q4": 1e-5}


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("", "empty"),
    ("ic_Q1 ic_Q2 ic_Q3 ic_Q4\n", "no data"),
    ("ic_Q1 ic_Q2 ic_Q3 ic_Q4\n2.0e-05 1.0e-05 2.0e-05\n", "fields"),
    ("ic_Q1 ic_Q2 ic_Q3 ic_Q4\n2.0e-05 1.0e-05 nan 1.0e-05\n", "column ic_Q3"),
    ("ic_Q1 ic_Q2 ic_Q3 ic_Q4\n2.0e-05 1.0e-05 x 1.0e-05\n", "not a number"),
    ("ic_Q1 ic_Q2 ic_Q3\n2.0e-05 1.0e-05 2.0e-05\n", "no column ic_Q4"),
    ("ic_Q1 ic_Q2 ic_Q3 ic_Q4\n2.0e-05 -1.0e-05 2.0e-05 1.0e-05\n", "ic_Q2 is"),
    (TABLE + "2.0e-05 1.0e-05 2.0e-05 1.0e-05\n", "ic_Q1 is"),
])
def test_missing_or_garbled_output_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "collector.dat").write_text(text)
    with pytest.raises(exactness.ExactnessError, match=message):
        exactness.read_currents(tmp_path / "collector.dat", ["Q1", "Q2", "Q3", "Q4"])


# deck

def test_deck_forces_collector_and_base_and_grounds_the_emitters():
    ports = "C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS".split()
    lines = exactness.deck_lines(CELL, ports, "merged", "header.spice", "cells.spice")
    assert "xdut c1 b1 0 c2 b2 0 c3 b3 0 c4 b4 0 0 hbt_array_16" in lines
    assert "vc_Q2 c2 0 0.6529" in lines and "vb_Q2 b2 0 0.6529" in lines
    assert exactness.OPTIONS in lines


def test_ports_in_another_order_follow_the_subckt_line():
    ports = "VSS C4 B4 E4 C3 B3 E3 C2 B2 E2 C1 B1 E1".split()
    lines = exactness.deck_lines(CELL, ports, "merged", "header.spice", "cells.spice")
    assert "xdut 0 c4 b4 0 c3 b3 0 c2 b2 0 c1 b1 0 hbt_array_16" in lines


@pytest.mark.parametrize("ports", ["C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4".split(),
                                   "C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS VDD".split()])
def test_ports_that_are_not_the_arrays_fail(ports):
    with pytest.raises(exactness.ExactnessError, match="ports"):
        exactness.deck_lines(CELL, ports, "merged", "header.spice", "cells.spice")


@pytest.mark.parametrize("cell, message", [("muldiv", "no hbt_array"), ("mirror_p_1to1", "no translinear loop")])
def test_cell_that_is_no_array_fails(cell, message):
    with pytest.raises(exactness.ExactnessError, match=message):
        exactness.array_ports(cell)


def test_netlist_without_the_cell_fails():
    with pytest.raises(exactness.ExactnessError, match="0 times"):
        exactness.subckt_ports(".subckt hbt_array_4 C1 VSS\n.ends\n", CELL)


# the command

def test_merged_copy_of_the_array_agrees(run_folder, capsys):
    assert exactness.main([CELL]) == 0
    output = capsys.readouterr()
    error = printed(output.out.strip())
    assert 0 <= error < row_limit()
    assert "4 merged instances, 36 dummies left out" in output.err
    run = run_folder / "run"
    assert (run / "unmerged" / "collector.dat").is_file() and (run / "merged" / "collector.dat").is_file()
    assert float((run / spice.CPU_RECORD).read_text()) > 0


def test_merged_copy_with_a_wrong_count_is_caught(run_folder, monkeypatch, capsys):
    # a deliberate fault in the test alone: every merged instance one unit too many
    def one_unit_more(item, draws, self_heating=True):
        line = right_line(item, draws, self_heating)
        assert line.rstrip().endswith(f" m={item.count}")
        return line.rstrip()[:-len(str(item.count))] + f"{item.count + 1}\n"

    right_line = merge.unit_line
    monkeypatch.setattr(merge, "unit_line", one_unit_more)
    assert exactness.main([CELL]) == 0
    # 17 units against 16
    assert printed(capsys.readouterr().out.strip()) == pytest.approx(100 / 16, rel=1e-3)


def test_failed_simulation_fails(run_folder, capsys):
    (run_folder / "header.spice").write_text(".include /nonexistent/models.lib\n.temp 27\n")
    assert exactness.main([CELL]) == 1
    assert "ngspice" in capsys.readouterr().err
    assert not (run_folder / "run" / spice.CPU_RECORD).exists()


def test_unread_output_fails(run_folder, monkeypatch, capsys):
    monkeypatch.setattr(spice, "run", lambda deck, log_name="deck.log": "")
    assert exactness.main([CELL]) == 1
    assert "collector.dat is missing" in capsys.readouterr().err


def test_mismatch_header_is_refused(run_folder, capsys):
    (run_folder / "header.spice").write_text(HEADER.format(kit=KIT_LIBS, hbt="hbt_typ_mismatch"))
    assert exactness.main([CELL]) == 1
    assert "mismatch" in capsys.readouterr().err


def test_missing_environment_fails(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR")
    assert exactness.main([CELL]) == 1
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
