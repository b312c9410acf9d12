import math
import os
import pathlib
import shutil

import pytest

from turlix import merge
from turlix.bench import merge_study, merged

ROOT = pathlib.Path(__file__).resolve().parents[1]
KIT_LIBS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/models"
HEADER = """\
* tt
.lib {kit}/cornerHBT.lib {hbt}
.option seed=1
.temp 27
.param vdd=3.0
"""
CELLS = """\
* no HBT, so the copy is the netlist
.subckt divider VDD VSS OUT
R1 VDD OUT 1k
R2 OUT VSS 1k
.ends
"""
DECK = """\
divider: the output of a divider at the corner's supply
.param vdd=3.3
vsup vdd 0 {vdd}
xdut vdd 0 out divider
.control
op
let out_v = v(out)
echo "out_v = $&out_v"
.endc
.end
"""


def header(hbt="hbt_typ"):
    return HEADER.format(kit=KIT_LIBS, hbt=hbt)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    (tmp_path / "header.spice").write_text(header())
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "deck.sp").write_text(DECK)
    (tmp_path / "run").mkdir()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    return tmp_path


# header and deck

@pytest.mark.parametrize("section, draws", [("hbt_typ_mismatch", merge.JUNCTION_DRAWS),
                                            ("hbt_typ", merge.KIT_DRAWS), ("hbt_wcs", merge.KIT_DRAWS)])
def test_draws_follow_the_header(section, draws):
    assert merged.header_draws(header(section)) == draws


def test_header_without_hbt_models_has_no_draw_to_replace():
    assert merged.header_draws("* no models\n.temp 27\n") == merge.KIT_DRAWS


def test_header_with_two_hbt_libraries_fails():
    with pytest.raises(merged.BenchError, match="cornerHBT"):
        merged.header_draws(header() + header("hbt_typ_mismatch"))


@pytest.mark.parametrize("text, message", [
    ("", "no title"),
    ("title\nvsup vdd 0 1\n", "no .end"),
    ("title\n.include cells.spice\n.end\n", ".include is supplied"),
    ("title\n.subckt x a\n.ends\n.end\n", ".subckt is supplied"),
])
def test_deck_that_the_command_cannot_run_fails(tmp_path, text, message):
    (tmp_path / "deck.sp").write_text(text)
    with pytest.raises(merged.BenchError, match=message):
        merged.deck_body(tmp_path / "deck.sp")


def test_missing_deck_fails(tmp_path):
    with pytest.raises(merged.BenchError, match="missing"):
        merged.deck_body(tmp_path / "deck.sp")


# the command

def test_deck_runs_on_the_copy_at_the_corners_supply(run_folder, capsys):
    assert merged.main([str(run_folder / "deck.sp")]) == 0
    assert "out_v = 1.5" in capsys.readouterr().out
    run = run_folder / "run"
    assert (run / merged.MERGED_NAME).read_text() == CELLS
    assert (run / "run.log").is_file()
    # the command's own CPU time, ngspice included, for make ledger
    assert float((run / "cpu.txt").read_text()) > 0


def test_post_output_is_printed_and_its_failure_fails(run_folder, capsys):
    assert merged.main([str(run_folder / "deck.sp"), "--post", "echo extra = 2; ls $SIGNOFF_DIR/run.log"]) == 0
    assert "extra = 2" in capsys.readouterr().out
    assert merged.main([str(run_folder / "deck.sp"), "--post", "exit 3"]) == 1
    assert "exited with 3" in capsys.readouterr().err


def test_simulation_error_fails(run_folder, capsys):
    (run_folder / "deck.sp").write_text(DECK.replace("xdut vdd 0 out divider", "xdut vdd 0 out nothing"))
    assert merged.main([str(run_folder / "deck.sp")]) == 1
    assert not (run_folder / "run" / "cpu.txt").exists()


def test_missing_environment_fails(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_NETLIST")
    assert merged.main([str(run_folder / "deck.sp")]) == 1
    assert "SIGNOFF_NETLIST is not set" in capsys.readouterr().err


def test_missing_netlist_fails(run_folder, capsys):
    (run_folder / "cells.spice").unlink()
    assert merged.main([str(run_folder / "deck.sp")]) == 1
    assert "missing" in capsys.readouterr().err


# F-test of the study

def test_f_quantiles_against_hand_values():
    # F(2, 2) has the distribution function x / (1 + x), so its 97.5 % point is 39
    assert merge_study.f_quantile(0.975, 2, 2) == pytest.approx(39.0, rel=1e-9)
    # the 95 % point of F(5, 10) in the printed tables is 3.33
    assert merge_study.f_quantile(0.95, 5, 10) == pytest.approx(3.326, abs=5e-4)
    assert merge_study.f_quantile(0.025, 199, 199) == pytest.approx(1 / merge_study.f_quantile(0.975, 199, 199))


def spread(sigma, count=200):
    # values of exactly the given sample sigma
    base = [(-1) ** index for index in range(count)]
    scale = sigma / math.sqrt(sum(v * v for v in base) / (count - 1))
    return [v * scale for v in base]


@pytest.mark.parametrize("first, second", [(1.0, 1.0), (1.149, 1.0), (1.0, 1.149)])
def test_f_test_agrees_inside_the_band(first, second):
    assert merge_study.f_test("a", "b", spread(first), spread(second)).agrees


@pytest.mark.parametrize("first, second", [(1.151, 1.0), (1.0, 1.151)])
def test_f_test_disagrees_just_past_the_band(first, second):
    # the 95 % band of 199 and 199 degrees is 0.7568 to 1.3214 in variance, 1.1495 in sigma
    test = merge_study.f_test("a", "b", spread(first), spread(second))
    assert not test.agrees


def test_f_test_needs_samples_and_spread():
    with pytest.raises(merge_study.StudyError):
        merge_study.f_test("a", "b", [1.0, 2.0], spread(1.0))
    with pytest.raises(merge_study.StudyError, match="no spread"):
        merge_study.f_test("a", "b", spread(1.0), [0.5] * 10)


@pytest.mark.parametrize("log", ["nothing here\n", "error_pct = 1\nerror_pct = 2\n", "error_pct = nan\n"])
def test_study_figure_must_be_printed_once(log):
    with pytest.raises((merge_study.StudyError, ValueError)):
        merge_study.figure(log, "run")


def test_study_without_samples_fails(tmp_path):
    with pytest.raises(merge_study.StudyError, match="no sample folders"):
        merge_study.sample_folders(tmp_path)


def test_first_guess_goes_before_the_corners_parameters(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    deck = merged.write_run(tmp_path, "title", ["vsup vdd 0 {vdd}"], tmp_path / "header.spice", HEADER,
                            "cells.spice", ".nodeset v(xdut.a)=0.7")
    lines = deck.read_text().splitlines()
    assert lines.index(".nodeset v(xdut.a)=0.7") == lines.index("vsup vdd 0 {vdd}") + 1
    assert lines[-1] == ".end"


def test_no_guess_leaves_the_deck_as_it_was(tmp_path):
    (tmp_path / "header.spice").write_text(HEADER)
    deck = merged.write_run(tmp_path, "title", ["vsup vdd 0 {vdd}"], tmp_path / "header.spice", HEADER,
                            "cells.spice")
    assert ".nodeset" not in deck.read_text()
