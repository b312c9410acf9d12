import os
import pathlib
import subprocess
import sys

import pytest

from turlix import ledger
from turlix.bench import spice

ROOT = pathlib.Path(__file__).resolve().parents[1]
START = 1_800_000_000


def tool_run(folder, name, start, seconds):
    folder.mkdir(parents=True, exist_ok=True)
    command, log = folder / f"{name}.log.cmd", folder / f"{name}.log"
    command.write_text("cd here && tool\n")
    log.write_text("done\n")
    os.utime(command, (start, start))
    os.utime(log, (start + seconds, start + seconds))


def signoff_folder(root, name="muldiv"):
    folder = root / name
    folder.mkdir(parents=True)
    (folder / "report.json").write_text("{}\n")
    tool_run(folder / "drc", "front", START, 30)
    tool_run(folder / "drc", "back", START, 12)
    tool_run(folder / f"cells/{name}", "extract", START, 6)
    tool_run(folder / f"cells/{name}/rc", "extract", START + 6, 18)
    tool_run(folder / "spec/transfer/tt", "command", START, 60)
    tool_run(folder / "spec/transfer/ss_wcs_cold", "command", START, 90)
    tool_run(folder / "spec/mid/tt_sample_1", "command", START, 9)
    tool_run(folder / "spec/mid/tt_sample_2", "command", START, 11)
    # a fault's own run counts by the runs inside it, not by its whole span
    fault = folder / "faults/q3_cascode_short_vce"
    tool_run(fault, "patch", START, 0)
    tool_run(fault, "build", START, 24)
    tool_run(fault, "run", START + 24, 100)
    tool_run(fault / "run/spec/vce/tt", "command", START + 30, 70)
    tool_run(fault / "run/spec/vce/ff_bcs_hot", "command", START + 30, 80)
    tool_run(folder / "faults", "clean-1", START, 3)
    return folder


def steps_file(path, lines):
    path.write_text("".join(f"{line}\n" for line in lines))
    return path


@pytest.fixture
def run(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    root = tmp_path / "signoff"
    signoff_folder(root)
    steps = steps_file(tmp_path / "steps.tsv", ["make test\t100.5\t90.0\t10.0",
                                                "signoff run muldiv\t300\t500.0\t20.0"])
    return steps, root


def test_steps_add_user_and_system_time(run):
    steps, root = run
    found = ledger.read(steps, root)
    assert [step.name for step in found.steps] == ["make test", "signoff run muldiv"]
    assert found.steps[0].cpu == pytest.approx(100.0)
    assert found.total == pytest.approx(620.0)
    assert found.wall == pytest.approx(400.5)


def test_signoff_run_split_against_hand_sums(run):
    steps, root = run
    muldiv = ledger.read(steps, root).runs[0]
    checks = {item.name: item.total for item in muldiv.checks}
    assert checks == {"drc": pytest.approx(42), "lvs and pex": pytest.approx(24)}
    faults = {item.name: item.total for item in muldiv.faults}
    # patch 0, build 24, and the two runs inside the fault's run, not the run's 100 s span
    assert faults["q3_cascode_short_vce"] == pytest.approx(24 + 70 + 80)
    assert faults["clean copies"] == pytest.approx(3)
    benches = {bench.name: bench for bench in muldiv.benches}
    assert benches["transfer"].corners["tt"].total == pytest.approx(60)
    assert benches["transfer"].corners["ss_wcs_cold"].total == pytest.approx(90)
    assert benches["mid"].samples.seconds == [pytest.approx(9), pytest.approx(11)]
    parts = 42 + 24 + 174 + 3 + 60 + 90 + 20
    assert muldiv.parts == pytest.approx(parts)
    assert muldiv.own == pytest.approx(520 - parts)


def test_longest_run_in_both_orders(tmp_path, monkeypatch):
    monkeypatch.chdir(ROOT)
    for first, second in ((40, 70), (70, 40)):
        root = tmp_path / f"order_{first}"
        folder = signoff_folder(root)
        tool_run(folder / "spec/vce/tt", "command", START, first)
        tool_run(folder / "spec/vce/ff_bcs_hot", "command", START, second)
        muldiv = ledger.read_signoff(ledger.Step("signoff run muldiv", 1, 1), "muldiv", folder,
                                     "signoff/muldiv.toml")
        vce = next(bench for bench in muldiv.benches if bench.name == "vce")
        assert max(vce.runs) == pytest.approx(70)
        row = next(line for line in ledger.bench_table(muldiv).splitlines() if line.startswith("vce"))
        assert row.split()[-2] == "1.17"


def test_corners_in_the_order_of_the_limits_file(monkeypatch):
    monkeypatch.chdir(ROOT)
    assert ledger.corner_names("signoff/muldiv.toml") == ["tt", "ss_wcs_cold", "ss_wcs_hot", "ff_bcs_cold",
                                                         "ff_bcs_hot"]


@pytest.mark.parametrize("cpu, side", [(95.99, "within"), (96.01, "above")])
def test_ceiling(tmp_path, monkeypatch, capsys, cpu, side):
    monkeypatch.chdir(ROOT)
    steps = steps_file(tmp_path / "steps.tsv", [f"make all\t100\t{cpu * 60:.1f}\t0"])
    assert ledger.main([str(steps), "--signoff", str(tmp_path / "none")]) == 0
    assert f"ledger: {cpu:.1f} CPU-minutes, {side} the ceiling of 96" in capsys.readouterr().out


def test_table_written(run, tmp_path, capsys):
    steps, root = run
    out = tmp_path / "doc/ledger.rst"
    assert ledger.main([str(steps), "--signoff", str(root), "-o", str(out)]) == 0
    text = out.read_text()
    assert text.startswith(".. CPU-minutes of one run of .ci/run, written by turlix.ledger")
    assert "signoff's own work" in text and "ceiling" in text
    assert "ledger: 10.3 CPU-minutes, within the ceiling of 96" in capsys.readouterr().out


@pytest.mark.parametrize("lines, words", [
    (["make test\t100\t90"], "cannot read"),
    (["make test\t100\t90\tten"], "cannot read"),
    (["Command exited with non-zero status 2", "make test\t100\t90\t1"], "non-zero status"),
    (["make test\t100\t90\t1", "make test\t100\t90\t1"], "timed twice"),
    ([], "no step"),
])
def test_garbled_steps_fail(tmp_path, lines, words):
    with pytest.raises(ledger.LedgerError, match=words):
        ledger.read_steps(steps_file(tmp_path / "steps.tsv", lines))


def test_missing_inputs_fail(run, tmp_path, capsys):
    steps, root = run
    with pytest.raises(ledger.LedgerError, match="missing"):
        ledger.read_steps(tmp_path / "none.tsv")
    assert ledger.main([str(steps), "--signoff", str(tmp_path / "elsewhere")]) == 1
    assert "holds no report.json" in capsys.readouterr().out


def test_log_without_its_end_fails(run):
    steps, root = run
    (root / "muldiv/spec/transfer/tt/command.log").unlink()
    with pytest.raises(ledger.LedgerError, match="has no log"):
        ledger.read(steps, root)


def test_log_older_than_its_command_fails(run):
    steps, root = run
    log = root / "muldiv/drc/front.log"
    os.utime(log, (START - 5, START - 5))
    with pytest.raises(ledger.LedgerError, match="before its command file"):
        ledger.read(steps, root)


def test_run_that_is_no_corner_fails(run):
    steps, root = run
    tool_run(root / "muldiv/spec/transfer/typical", "command", START, 5)
    with pytest.raises(ledger.LedgerError, match="neither a corner nor a sample"):
        ledger.read(steps, root)


def test_bench_without_runs_fails(run):
    steps, root = run
    (root / "muldiv/spec/ac").mkdir(parents=True)
    with pytest.raises(ledger.LedgerError, match="holds no run"):
        ledger.read(steps, root)


def test_run_folder_without_log_fails(run):
    steps, root = run
    (root / "muldiv/spec/ripple/tt").mkdir(parents=True)
    with pytest.raises(ledger.LedgerError, match="holds no tool log"):
        ledger.read(steps, root)


# CPU records of the bench commands

def test_recorded_cpu_counts_in_place_of_the_span(run):
    steps, root = run
    tt = root / "muldiv/spec/transfer/tt"
    (tt / "cpu.txt").write_text("42.5\n")
    fault_run = root / "muldiv/faults/q3_cascode_short_vce/run/spec/vce/tt"
    (fault_run / "cpu.txt").write_text("7\n")
    muldiv = ledger.read(steps, root).runs[0]
    transfer = next(bench for bench in muldiv.benches if bench.name == "transfer")
    assert transfer.corners["tt"].total == pytest.approx(42.5)
    assert transfer.corners["ss_wcs_cold"].total == pytest.approx(90)
    faults = {item.name: item.total for item in muldiv.faults}
    assert faults["q3_cascode_short_vce"] == pytest.approx(24 + 7 + 80)


@pytest.mark.parametrize("text", ["", "fast", "-3", "nan"])
def test_garbled_cpu_record_fails(run, text):
    steps, root = run
    (root / "muldiv/spec/transfer/tt/cpu.txt").write_text(text)
    with pytest.raises(ledger.LedgerError, match="not CPU seconds"):
        ledger.read(steps, root)


def test_cpu_record_against_a_child_that_burns_cpu(tmp_path):
    burn = "import time\nend = time.process_time() + 0.4\nwhile time.process_time() < end:\n    pass\n"
    before = spice.record_cpu(tmp_path)
    subprocess.run([sys.executable, "-c", burn], check=True)
    after = spice.record_cpu(tmp_path)
    assert 0.35 < after - before < 1.0
    assert float((tmp_path / "cpu.txt").read_text()) == pytest.approx(after, abs=1e-3)
