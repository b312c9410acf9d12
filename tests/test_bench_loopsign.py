import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from turlix.bench import loopsign  # noqa: E402

CASES = ROOT / "tests" / "cases" / "loopsign"
HEADER = CASES / "header.spice"
LOOP_BENCH = ["vref ref 0 1.0", "xdut ref loop"]
KICK = 0.1e-6
TIMING = loopsign.Timing(rest=50e-9, edge=1e-9, width=200e-9, recovery=300e-9, step=1e-9)

# bound proposed for the loop_return row of signoff/muldiv.toml
RESIDUAL_MAX_PCT = 10

TWO_CELLS = """\
* two cells that both have a net K
.subckt other A K
R1 A K 1k
.ends other
.subckt muldiv VDD VSS K
R2 VDD K 1k
C1 K VSS 1p
.ends muldiv
"""

def kick_loop(tmp_path, netlist, outputs=()):
    return loopsign.kick_node(tmp_path / "run", HEADER, netlist, "loop", "N", LOOP_BENCH, KICK, TIMING, outputs)


def flipped_loop(tmp_path):
    work = tmp_path / "flipped"
    work.mkdir()
    shutil.copy(CASES / "loop.spice", work / "loop.spice")
    subprocess.run(["patch", "-s", "-p1", "-i", str(CASES / "flip_sign.patch")], cwd=work, check=True)
    return (work / "loop.spice").read_text()


# ideal loop, both signs

def test_negative_loop_returns(tmp_path):
    response, levels = kick_loop(tmp_path, (CASES / "loop.spice").read_text())
    assert levels == []
    assert response.residual_pct < RESIDUAL_MAX_PCT
    # the loop holds the node within kick / gm of its rest
    assert response.step_v == pytest.approx(KICK / (1e-3 + 1e-5), rel=0.05)


def test_positive_loop_fails(tmp_path):
    netlist = flipped_loop(tmp_path)
    assert "B1 0 N" in netlist
    response, _ = kick_loop(tmp_path, netlist)
    assert response.residual_pct > RESIDUAL_MAX_PCT
    assert response.residual_pct >= 90
    assert response.step_v > 0.5


def test_output_levels(tmp_path):
    response, [(rest, kicked)] = kick_loop(tmp_path, (CASES / "loop.spice").read_text(), ["i(vref)"])
    # R1 returns the node's step to vref
    assert rest == pytest.approx(0, abs=1e-12)
    assert abs(kicked - rest) == pytest.approx(response.step_v / 100e3, rel=0.02)


# several kicks in one run

def test_kicks_in_one_run_match_the_runs_apart(tmp_path):
    two = (CASES / "two_loops.spice").read_text()
    results = loopsign.kick_nodes(tmp_path / "both", HEADER, two, "loop", [("N", KICK), ("M", 2 * KICK)],
                                  LOOP_BENCH, TIMING, ["i(vref)"])
    alone, [(rest, kicked)] = kick_loop(tmp_path, (CASES / "loop.spice").read_text(), ["i(vref)"])
    (first, [(first_rest, first_kicked)]), (second, _) = results
    assert first.node == "N" and second.node == "M"
    assert first.step_v == pytest.approx(alone.step_v, rel=1e-3)
    assert second.step_v == pytest.approx(2 * alone.step_v, rel=1e-3)
    assert first.residual_pct == pytest.approx(alone.residual_pct, abs=0.05)
    # R1 returns N's step to vref, as in the run of N alone
    assert first_kicked - first_rest == pytest.approx(kicked - rest, rel=1e-3)


def test_a_positive_loop_among_negative_ones_fails_alone(tmp_path):
    two = (CASES / "two_loops.spice").read_text().replace("B2 M 0 I = 10u", "B2 0 M I = 10u")
    results = loopsign.kick_nodes(tmp_path / "both", HEADER, two, "loop", [("N", KICK), ("M", KICK)],
                                  LOOP_BENCH, TIMING)
    (negative, _), (positive, _) = results
    assert negative.residual_pct < RESIDUAL_MAX_PCT
    assert positive.residual_pct >= 90


def test_negative_settle_time_fails(tmp_path):
    with pytest.raises(loopsign.LoopSignError, match="negative"):
        loopsign.kick_nodes(tmp_path / "run", HEADER, (CASES / "loop.spice").read_text(), "loop", [("N", KICK)],
                            LOOP_BENCH, TIMING, settle=-1e-9)


def test_window_outside_the_wave_fails():
    rows = [(k * 1e-9, [float(k)]) for k in range(11)]
    assert loopsign.cut(rows, 2.5e-9, 4e-9) == [(0.0, [2.5]), (pytest.approx(0.5e-9), [3.0]), (pytest.approx(1.5e-9), [4.0])]
    with pytest.raises(loopsign.LoopSignError, match="no window"):
        loopsign.cut(rows, 5e-9, 10.1e-9)
    # a stop within rounding of the last point ends on it
    assert loopsign.cut(rows, 5e-9, 10e-9 * (1 + 1e-9))[-1] == (pytest.approx(5e-9), [10.0])


# netlist copy

def test_kick_lands_in_named_cell():
    copy = loopsign.kick_copy(TWO_CELLS, "muldiv", "K", 1e-7, TIMING)
    lines = copy.splitlines()
    kick = [i for i, line in enumerate(lines) if line.startswith(loopsign.KICK_NAME)]
    assert len(kick) == 1
    assert lines[kick[0] - 1] == "C1 K VSS 1p"
    assert lines[kick[0] + 1] == ".ends muldiv"
    assert lines[kick[0]].split()[1:3] == ["0", "K"]
    assert [line for line in lines if not line.startswith(loopsign.KICK_NAME)] == TWO_CELLS.splitlines()


def test_kick_in_other_cell():
    copy = loopsign.kick_copy(TWO_CELLS, "other", "K", 1e-7, TIMING)
    lines = copy.splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith(loopsign.KICK_NAME))
    assert lines[index + 1] == ".ends other"


def test_node_missing_from_cell_fails():
    with pytest.raises(loopsign.LoopSignError, match="not a net"):
        loopsign.kick_copy(TWO_CELLS, "other", "VDD", 1e-7, TIMING)
    with pytest.raises(loopsign.LoopSignError, match="not a net"):
        loopsign.kick_copy(TWO_CELLS, "muldiv", "Q", 1e-7, TIMING)


def test_node_on_a_continuation_line_is_found():
    netlist = ".subckt muldiv VDD VSS\nXF VDD\n+ U C VSS sg13_hv_nmos w=1u l=1u\n.ends\n"
    assert "U" in loopsign.kick_copy(netlist, "muldiv", "U", 1e-7, TIMING)


def test_missing_cell_fails():
    with pytest.raises(loopsign.LoopSignError, match="no .subckt"):
        loopsign.kick_copy(TWO_CELLS, "loop", "K", 1e-7, TIMING)


@pytest.mark.parametrize("netlist", [
    ".subckt muldiv VDD K\nR1 VDD K 1k\n",
    "R1 VDD K 1k\n.ends\n",
    "",
    TWO_CELLS + TWO_CELLS,
])
def test_garbled_netlist_fails(netlist):
    with pytest.raises(loopsign.LoopSignError):
        loopsign.kick_copy(netlist, "muldiv", "K", 1e-7, TIMING)


# header

def test_missing_header_fails(tmp_path):
    with pytest.raises(loopsign.LoopSignError, match="missing"):
        loopsign.read_header(tmp_path / "header.spice")


@pytest.mark.parametrize("text", [".temp 27\n", ".param vdd=\n.temp 27\n", ".param vdd=3.3\n", "garbage\n"])
def test_garbled_header_fails(tmp_path, text):
    path = tmp_path / "header.spice"
    path.write_text(text)
    with pytest.raises(loopsign.LoopSignError):
        loopsign.read_header(path)


# simulation and waveform

def test_simulation_error_fails(tmp_path):
    netlist = ".subckt loop REF\nQ1 N REF 0 nokit_npn\nC1 N 0 1p\n.ends loop\n"
    with pytest.raises(loopsign.LoopSignError, match="ngspice"):
        kick_loop(tmp_path, netlist)


def test_missing_probe_fails(tmp_path):
    with pytest.raises(loopsign.LoopSignError, match="no such vector"):
        kick_loop(tmp_path, (CASES / "loop.spice").read_text(), ["v(nowhere)"])


def test_short_waveform_fails(tmp_path):
    path = tmp_path / "kick.dat"
    path.write_text("time v(xdut.n)\n" + "".join(f"{i * 1e-8:g} 1.0\n" for i in range(20)))
    with pytest.raises(loopsign.LoopSignError, match="spans"):
        loopsign.read_wave(path, TIMING)


def test_unreadable_waveform_fails(tmp_path):
    path = tmp_path / "kick.dat"
    path.write_text("time v(xdut.n)\n" + "".join(f"{i * 1e-8:g} 1.0\n" for i in range(60)) + "6e-7 nan\n")
    with pytest.raises(loopsign.LoopSignError, match="not a number"):
        loopsign.read_wave(path, TIMING)
    with pytest.raises(loopsign.LoopSignError, match="missing|not written"):
        loopsign.read_wave(tmp_path / "none.dat", TIMING)


def settled(shift, tail, start=1.0):
    times = [0, TIMING.rest, TIMING.rest + TIMING.edge, TIMING.fall, TIMING.fall + TIMING.edge, TIMING.stop]
    return list(zip(times, [start, 1.0, 1.0 + shift, 1.0 + shift, 1.0 + tail, 1.0 + tail]))


def test_judge_return_and_runaway():
    back = loopsign.judge(settled(1e-3, 0.0), "N", TIMING)
    assert back.residual_pct == pytest.approx(0)
    assert back.step_v == pytest.approx(1e-3)
    away = loopsign.judge(settled(1.0, 1.0), "N", TIMING)
    assert away.residual_pct == pytest.approx(100)
    assert loopsign.judge(settled(-1e-3, 0.0), "N", TIMING).step_v < 0


def test_judge_takes_rest_before_the_kick():
    drifted = loopsign.judge(settled(1e-3, 0.0, start=1.0 - 2e-5), "N", TIMING)
    assert drifted.residual_pct == pytest.approx(0)
    assert drifted.peak_v == pytest.approx(1e-3)


def test_judge_residual_either_side():
    assert loopsign.judge(settled(1e-3, 0.5e-3), "N", TIMING).residual_pct == pytest.approx(50)
    assert loopsign.judge(settled(1e-3, -0.5e-3), "N", TIMING).residual_pct == pytest.approx(50)


def test_judge_floor():
    with pytest.raises(loopsign.LoopSignError, match="too little"):
        loopsign.judge(settled(0.99e-7, 0.0), "N", TIMING)
    assert loopsign.judge(settled(1.01e-7, 0.0), "N", TIMING).residual_pct == pytest.approx(0)


# answer of Iz

def test_answer_of_each_node():
    iz = 20e-6
    assert loopsign.answer(iz, iz * 1.01, "K", 20e-6, 10e-6) == pytest.approx(1)
    assert loopsign.answer(iz, iz * 1.01, "Y", 20e-6, 10e-6) == pytest.approx(1)
    assert loopsign.answer(iz, iz * 0.99, "U", 20e-6, 10e-6) == pytest.approx(1)
    assert loopsign.answer(iz, iz * 1.01, "U", 20e-6, 10e-6) == pytest.approx(-1)
    assert loopsign.answer(261e-6, 261e-6, "K", 20e-6, 10e-6) == 0


def test_answer_at_small_output():
    iz = 1e-6 * 1e-6 / loopsign.IU
    assert loopsign.answer(iz, iz + 0.5e-9, "K", 1e-6, 1e-6) == pytest.approx(0.5)


# worst of several kicks

def kick(node, residual, answer, step):
    return loopsign.Kick(node, 20e-6, 10e-6, loopsign.Response(node, residual, step, abs(step)), answer)


def test_worst_in_both_orders():
    quiet = kick("K", 0.5, 1.01, 2e-4)
    loud = kick("U", 120.0, -0.2, -0.9)
    for order in ([quiet, loud], [loud, quiet]):
        residual, low, high, step = loopsign.worst(order)
        assert residual == 120.0
        assert (low, high) == (-0.2, 1.01)
        assert step == -0.9


# command

def run_command(tmp_path, **environment):
    env = {key: value for key, value in environment.items() if value is not None}
    env["PATH"] = "/usr/bin:/bin:/usr/local/bin"
    env["PYTHONPATH"] = str(ROOT)
    return subprocess.run([sys.executable, "-m", "turlix.bench.loopsign"], cwd=tmp_path, env=env,
                          capture_output=True, text=True)


def test_command_without_environment_fails(tmp_path):
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_command_with_missing_netlist_fails(tmp_path):
    result = run_command(tmp_path, SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(tmp_path / "cells.spice"),
                         SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert "missing" in result.stderr
    assert " = " not in result.stdout


def test_command_without_muldiv_fails(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text((CASES / "loop.spice").read_text())
    result = run_command(tmp_path, SIGNOFF_HEADER=str(HEADER), SIGNOFF_NETLIST=str(netlist),
                         SIGNOFF_DIR=str(tmp_path))
    assert result.returncode != 0
    assert "no .subckt muldiv" in result.stderr
    assert " = " not in result.stdout


# kick length at each pair

@pytest.mark.parametrize("ix, iy, width", [
    (1e-6, 1e-6, 15e-6),          # Iz 0.1 uA
    (1e-6, 9.99e-6, 15e-6),       # just under 1 uA
    (1e-6, 10e-6, 5e-6),          # Iz 1 uA
    (20e-6, 1e-6, 5e-6),
    (20e-6, 10e-6, 5e-6),
])
def test_kick_width_follows_the_output_current(ix, iy, width):
    timing = loopsign.kick_timing(ix, iy)
    assert timing.width == pytest.approx(width)
    assert timing.stop == pytest.approx(1e-6 + 10e-9 + width + 10e-9 + 4e-6)


def test_every_pair_has_its_kick_width():
    widths = [loopsign.kick_timing(ix, iy).width for ix, iy in loopsign.PAIRS]
    assert widths == [pytest.approx(5e-6), pytest.approx(5e-6), pytest.approx(15e-6)]
