import math

import pytest

from turlix.bench import transient

QUIET = 20e-6
VDD = 3.3
NANO = 1e-9


# synthetic data

def write_table(path, table):
    names = list(table)
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][row]:.12e}" for name in names) for row in range(len(table[names[0]]))]
    path.write_text("\n".join(lines) + "\n")


def square(t, centre=VDD, swing=0.2, period=20 * NANO, edge=1 * NANO):
    """The deck's pulse: rising from 0 to edge, high to period/2, falling over edge, low to the period."""
    phase = t % period
    low, high = centre - swing / 2, centre + swing / 2
    if phase < edge:
        return low + swing * phase / edge
    if phase < period / 2:
        return high
    if phase < period / 2 + edge:
        return high - swing * (phase - period / 2) / edge
    return low


def spike(t, period=20 * NANO, edge=1 * NANO, height=10e-6):
    """Edge charge: a triangle up on each rising edge and down on each falling edge."""
    phase = t % period
    for start, sign in ((0.0, 1), (period / 2, -1)):
        inside = phase - start
        if 0 <= inside < edge:
            return sign * height * (1 - abs(2 * inside / edge - 1))
    return 0.0


def ripple_tables(shift_pct=0.3, start=600 * NANO, stop=820 * NANO, supply=square, step=0.1 * NANO):
    count = round((stop - start) / step) + 1
    time = [start + k * step for k in range(count)]
    iz = [QUIET * (1 + shift_pct / 100) + spike(t) for t in time]
    quiet = {"vdd": [VDD], "i(vz)": [QUIET], "v(vdd)": [VDD]}
    return quiet, {"time": time, "i(vz)": iz, "v(vdd)": [supply(t) for t in time]}


NODES = {"v(xdut.k)": 2.5, "v(xdut.y)": 1.8, "v(xdut.u)": 1.7, "v(xdut.kc)": 0.73, "v(xdut.yc)": 1.5, "v(xdut.uc)": 0.77}


def startup_tables(error_pct=0.0, supply=3.0, end_nodes=None, op_nodes=None, reference=2e-6):
    count = 201
    time = [k * 0.5e-6 for k in range(count)]
    ramp = [supply * min(1.0, t / 10e-6) for t in time]
    final = reference * (1 + error_pct / 100)
    iz = [final * (1 - math.exp(-t / 5e-6)) for t in time]
    wave = {"time": time, "i(vz)": iz, "v(vdd)": ramp}
    for name, value in NODES.items():
        wave[name] = [value * level / supply for level in ramp]
    for name, value in (end_nodes or {}).items():
        wave[name][-1] = value
    op = {"vdd": [supply], "i(vz)": [reference], "v(vdd)": [supply], **{name: [value] for name, value in NODES.items()}}
    for name, value in (op_nodes or {}).items():
        op[name] = [value]
    return op, wave


def second_order(zeta, start=2e-6, final=2.1e-6, delay=1e-6, natural=1e6, stop=40e-6, points=40000):
    """Step response of a second-order loop of damping zeta from start to final at delay."""
    omega = 2 * math.pi * natural
    damped = omega * math.sqrt(1 - zeta ** 2)
    phase = math.acos(zeta)
    values = []
    for k in range(points + 1):
        t = stop * k / points - delay
        if t <= 0:
            values.append(start)
        else:
            fraction = 1 - math.exp(-zeta * omega * t) / math.sqrt(1 - zeta ** 2) * math.sin(damped * t + phase)
            values.append(start + (final - start) * fraction)
    return values


def first_order(tau, start=2e-6, final=2.1e-6, delay=1e-6, stop=40e-6, points=4000):
    times = [stop * k / points for k in range(points + 1)]
    return [start if t <= delay else final + (start - final) * math.exp(-(t - delay) / tau) for t in times]


def step_tables(values, final):
    time = [40e-6 * k / (len(values) - 1) for k in range(len(values))]
    return {"vdd": [VDD], "i(vz)": [final]}, {"time": time, "i(vz)": values}


SEGMENT = 40e-6      # a case's wave: its step at 1 us and 39 us after it
EDGE = 10 * NANO


def step_signal(t, rise, fall):
    def ramp(at):
        return min(1.0, max(0.0, (t - at) / EDGE))
    return ramp(rise) - ramp(fall)


def pair_tables(cases):
    """A pair's transient and reference sweep, as the deck writes them, from {input: (values, final)},
    each wave sampled evenly over SEGMENT with its step at 1 us. Each input steps back one segment
    after it went up and the next steps up one segment later, as with the deck's spans."""
    time, iz = [], []
    for index, source in enumerate(transient.STEP_INPUTS):
        values, _ = cases[source]
        offset = 2 * index * SEGMENT
        time += [offset + SEGMENT * k / (len(values) - 1) for k in range(len(values))]
        iz += values
        # the step back, and the settled wave before the next step
        time += [offset + SEGMENT * (1 + k / 4) for k in range(1, 4)]
        iz += [values[0]] * 3
    wave = {"time": time, "i(vz)": iz}
    for index, source in enumerate(transient.STEP_INPUTS):
        rise = 2 * index * SEGMENT + 1e-6
        wave[f"v(s{source})"] = [step_signal(t, rise, rise + SEGMENT) for t in time]
    reference = {"v-sweep": [1.0, 2.0, 3.0], "i(vz)": [cases[source][1] for source in transient.STEP_INPUTS]}
    return reference, wave


def settling_folder(folder, special=None):
    """Files of every pair, each case a first-order step, but for {case name: (values, final)}."""
    special = special or {}
    for x, y in transient.STEP_PAIRS:
        pair = f"settling_{x}_{y}"
        cases = {source: special.get(f"{pair}_{source}", (first_order(1e-6), 2.1e-6))
                 for source in transient.STEP_INPUTS}
        reference, wave = pair_tables(cases)
        write_table(folder / f"{pair}_ref.dat", reference)
        write_table(folder / f"{pair}.dat", wave)


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            found[name] = float(value)
    return found


# wrdata files

def test_read_table_by_name(tmp_path):
    write_table(tmp_path / "a.dat", {"time": [0.0, 1.0], "i(vz)": [1e-6, 2e-6]})
    table = transient.read_table(tmp_path / "a.dat")
    assert table["i(vz)"] == [1e-6, 2e-6]


def test_missing_file(tmp_path):
    with pytest.raises(transient.BenchError, match="missing"):
        transient.read_table(tmp_path / "none.dat")


def test_empty_file(tmp_path):
    (tmp_path / "a.dat").write_text("\n")
    with pytest.raises(transient.BenchError, match="empty"):
        transient.read_table(tmp_path / "a.dat")


def test_header_without_data(tmp_path):
    (tmp_path / "a.dat").write_text(" time i(vz)\n")
    with pytest.raises(transient.BenchError, match="no data"):
        transient.read_table(tmp_path / "a.dat")


def test_garbled_line(tmp_path):
    (tmp_path / "a.dat").write_text(" time i(vz)\n 0.0 1e-6\n 1e-9 1.0e-6x\n")
    with pytest.raises(transient.BenchError, match="line 3"):
        transient.read_table(tmp_path / "a.dat")


def test_short_line(tmp_path):
    (tmp_path / "a.dat").write_text(" time i(vz)\n 0.0 1e-6\n 1e-9\n")
    with pytest.raises(transient.BenchError, match="1 fields"):
        transient.read_table(tmp_path / "a.dat")


def test_nan(tmp_path):
    (tmp_path / "a.dat").write_text(" time i(vz)\n 0.0 1e-6\n 1e-9 nan\n")
    with pytest.raises(transient.BenchError, match="nan"):
        transient.read_table(tmp_path / "a.dat")


def test_one_point_is_no_waveform():
    with pytest.raises(transient.BenchError, match="two points"):
        transient.waveform({"time": [0.0], "i(vz)": [1e-6]}, "i(vz)")


def test_missing_column():
    with pytest.raises(transient.BenchError, match="no column v\\(vdd\\)"):
        transient.column({"time": [0.0]}, "v(vdd)")


# ripple

def test_ripple_whole_periods_by_hand():
    # Iz is 0.3 % above quiet plus 5 fC of edge charge on each edge, up on rising and down on
    # falling edges, so its mean over whole periods is exactly 0.3 % above quiet
    quiet, wave = ripple_tables(shift_pct=0.3)
    shift, mean, _, start, stop = transient.ripple_shift(quiet, wave)
    assert shift == pytest.approx(0.3, abs=1e-9)
    assert start == pytest.approx(600.5 * NANO)
    assert stop - start == pytest.approx(10 * 20 * NANO)

    # a quarter period more takes half a rising edge's charge: 2.5 fC over 205 ns is 0.061 % of 20 uA
    uneven = transient.average(wave["time"], wave["i(vz)"], start, start + 10.25 * 20 * NANO)
    assert 100 * (uneven - mean) / QUIET == pytest.approx(0.061, abs=0.001)


def test_ripple_just_past_limit():
    shift = transient.ripple_shift(*ripple_tables(shift_pct=1.01))[0]
    assert shift == pytest.approx(1.01, abs=1e-9)
    assert shift > 1


def test_ripple_shift_below_quiet():
    assert transient.ripple_shift(*ripple_tables(shift_pct=-0.4))[0] == pytest.approx(0.4, abs=1e-9)


def test_ripple_window_starts_at_the_first_edge_inside_the_record():
    _, wave = ripple_tables(start=605 * NANO, stop=830 * NANO)
    _, start, stop = transient.whole_period_mean(wave["time"], wave["i(vz)"], wave["v(vdd)"])
    assert start == pytest.approx(620.5 * NANO)
    assert stop == pytest.approx(820.5 * NANO)


def test_ripple_too_short():
    quiet, wave = ripple_tables(stop=795 * NANO)
    with pytest.raises(transient.BenchError, match="too short"):
        transient.ripple_shift(quiet, wave)


def test_ripple_without_edge():
    quiet, wave = ripple_tables(supply=lambda t: VDD)
    with pytest.raises(transient.BenchError, match="no rising edge"):
        transient.ripple_shift(quiet, wave)


def test_ripple_wrong_period():
    quiet, wave = ripple_tables(supply=lambda t: square(t, period=25 * NANO), stop=900 * NANO)
    with pytest.raises(transient.BenchError, match="period"):
        transient.ripple_shift(quiet, wave)


def test_ripple_wrong_swing():
    quiet, wave = ripple_tables(supply=lambda t: square(t, swing=0.1))
    with pytest.raises(transient.BenchError, match="swings"):
        transient.ripple_shift(quiet, wave)


def test_ripple_off_centre():
    quiet, wave = ripple_tables(supply=lambda t: square(t, centre=VDD + 0.01))
    with pytest.raises(transient.BenchError, match="centred"):
        transient.ripple_shift(quiet, wave)


def test_ripple_quiet_must_be_one_op():
    quiet, wave = ripple_tables()
    quiet = {name: values * 2 for name, values in quiet.items()}
    with pytest.raises(transient.BenchError, match="2 rows"):
        transient.ripple_shift(quiet, wave)


def test_ripple_command(tmp_path, capsys):
    quiet, wave = ripple_tables(shift_pct=0.25)
    write_table(tmp_path / "ripple_op.dat", quiet)
    write_table(tmp_path / "ripple.dat", wave)
    assert transient.main(["ripple", str(tmp_path)]) == 0
    assert figures(capsys.readouterr().out)["shift_pct"] == pytest.approx(0.25, abs=1e-5)


def test_ripple_command_missing_file(tmp_path, capsys):
    quiet, _ = ripple_tables()
    write_table(tmp_path / "ripple_op.dat", quiet)
    assert transient.main(["ripple", str(tmp_path)]) == 1
    assert "ripple.dat is missing" in capsys.readouterr().err


# startup

def test_startup_error():
    error, end, reference = transient.startup_error(*startup_tables(error_pct=0.2))
    assert error == pytest.approx(0.2, abs=1e-6)
    assert reference == 2e-6


def test_startup_just_past_limit():
    assert transient.startup_error(*startup_tables(error_pct=-0.51))[0] == pytest.approx(0.51, abs=1e-6)


def test_startup_latched_at_vdd():
    op, wave = startup_tables(end_nodes={"v(xdut.k)": 2.95})
    with pytest.raises(transient.BenchError, match="end of the ramp: V\\(K\\) is 2.950 V, 0.050 V below VDD"):
        transient.startup_error(op, wave)


def test_startup_latched_on_cascode_source():
    op, wave = startup_tables(end_nodes={"v(xdut.u)": 0.82})
    with pytest.raises(transient.BenchError, match="V\\(U\\) is 0.820 V, 0.050 V above"):
        transient.startup_error(op, wave)


def test_startup_latched_op_fails_even_if_the_ramp_agrees():
    latched = {"v(xdut.y)": 2.97}
    op, wave = startup_tables(end_nodes=latched, op_nodes=latched)
    with pytest.raises(transient.BenchError, match="op: V\\(Y\\)"):
        transient.startup_error(op, wave)


def test_startup_rail_margin_edges():
    op, wave = startup_tables(end_nodes={"v(xdut.k)": 3.0 - 0.11})
    transient.startup_error(op, wave)
    op, wave = startup_tables(end_nodes={"v(xdut.k)": 3.0 - 0.09})
    with pytest.raises(transient.BenchError, match="loop is off"):
        transient.startup_error(op, wave)


def test_startup_supply_not_reached():
    op, wave = startup_tables()
    wave["v(vdd)"][-1] = 2.9
    with pytest.raises(transient.BenchError, match="ends at 2.9000 V"):
        transient.startup_error(op, wave)


def write_startup(folder, errors):
    for x, y in transient.STARTUP_POINTS:
        op, wave = startup_tables(error_pct=errors.get((x, y), 0.0))
        write_table(folder / f"startup_{x}_{y}_op.dat", op)
        write_table(folder / f"startup_{x}_{y}.dat", wave)


@pytest.mark.parametrize("errors, point", [
    ({(1, 1): 0.2, (20, 20): 0.3}, "Ix 20 uA, Iy 20 uA"),
    ({(1, 1): 0.3, (20, 20): 0.2}, "Ix 1 uA, Iy 1 uA"),
])
def test_startup_worst_in_both_orders(tmp_path, capsys, errors, point):
    write_startup(tmp_path, errors)
    assert transient.main(["startup", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert figures(out)["error_pct"] == pytest.approx(0.3, abs=1e-5)
    assert point in out


def test_startup_command_missing_point(tmp_path, capsys):
    write_startup(tmp_path, {})
    (tmp_path / "startup_20_1.dat").unlink()
    assert transient.main(["startup", str(tmp_path)]) == 1
    assert "startup_20_1.dat is missing" in capsys.readouterr().err


def test_startup_command_latched(tmp_path, capsys):
    write_startup(tmp_path, {})
    op, wave = startup_tables(end_nodes={"v(xdut.k)": 2.99})
    write_table(tmp_path / "startup_1_20.dat", wave)
    assert transient.main(["startup", str(tmp_path)]) == 1
    assert "startup_1_20, end of the ramp: V(K)" in capsys.readouterr().err


# settling

def test_second_order_overshoot_by_hand():
    # a step response of damping 0.5 overshoots by exp(-pi * 0.5 / sqrt(0.75)) = 16.30 %
    overshoot, extrema, error = transient.step_response(second_order(0.5), 2.1e-6)
    assert overshoot == pytest.approx(100 * math.exp(-math.pi * 0.5 / math.sqrt(0.75)), abs=0.01)
    assert overshoot == pytest.approx(16.30, abs=0.01)

    # the next extremum is 16.30 % squared, 2.66 %, outside the 2 % band; the third is not
    assert extrema == 2
    assert error < 1e-6


def test_damping_of_sixty_degrees_margin():
    overshoot, extrema, _ = transient.step_response(second_order(0.6), 2.1e-6)
    assert overshoot == pytest.approx(9.48, abs=0.01)
    assert extrema == 1


def test_overshoot_just_past_limit():
    # damping 0.58 overshoots by 10.7 %
    overshoot, _, _ = transient.step_response(second_order(0.58), 2.1e-6)
    assert 10 < overshoot < 11


def test_falling_step():
    values = second_order(0.5, start=2e-6, final=1.9e-6)
    overshoot, extrema, _ = transient.step_response(values, 1.9e-6)
    assert overshoot == pytest.approx(16.30, abs=0.01)
    assert extrema == 2


def test_first_order_step():
    assert transient.step_response(first_order(1e-6), 2.1e-6) == (0.0, 0, pytest.approx(0.0, abs=1e-9))


def test_unsettled_end_just_past_limit():
    # 0.51 % of 2.1 uA is still to go at 40 us
    remaining = 0.0051 * 2.1e-6 / 0.1e-6
    tau = 39e-6 / -math.log(remaining)
    assert transient.step_response(first_order(tau), 2.1e-6)[2] == pytest.approx(0.51, abs=1e-3)


def test_preshoot_and_edge_feedthrough_are_no_ringing():
    values = first_order(1e-6)
    for k in range(101, 110):
        values[k] = 2e-6 - 0.5e-6 * (k % 2)
    overshoot, extrema, _ = transient.step_response(values, 2.1e-6)
    assert overshoot == 0
    assert extrema == 0


def test_noise_within_hysteresis():
    values = [value + (1e-12 if k % 2 else -1e-12) for k, value in enumerate(second_order(0.6))]
    assert transient.step_response(values, 2.1e-6)[1] == 1


def test_sustained_oscillation():
    values = first_order(0.2e-6)
    values = [value + 0.01e-6 * math.sin(2 * math.pi * k / 100) if k > 200 else value for k, value in enumerate(values)]
    assert transient.step_response(values, 2.1e-6)[1] > 50


def test_no_step():
    with pytest.raises(transient.BenchError, match="no step"):
        transient.step_response(first_order(1e-6, final=2.01e-6), 2.01e-6)


@pytest.mark.parametrize("ringing, steady", [("settling_20_1_u", "settling_1_1_x"), ("settling_1_1_x", "settling_20_1_u")])
def test_settling_worst_in_both_orders(tmp_path, capsys, ringing, steady):
    special = {ringing: (second_order(0.5), 2.1e-6), steady: (first_order(8.6e-6), 2.1e-6)}
    settling_folder(tmp_path, special)
    assert transient.main(["settling", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["overshoot_pct"] == pytest.approx(16.30, abs=0.01)
    assert found["ring_extrema"] == 2
    assert found["final_error_pct"] == pytest.approx(100 * 0.1 / 2.1 * math.exp(-39 / 8.6), abs=1e-3)
    assert f"worst overshoot: {ringing}" in out
    assert f"worst final error: {steady}" in out


def test_settling_command_garbled(tmp_path, capsys):
    settling_folder(tmp_path)
    path = tmp_path / "settling_20_20.dat"
    path.write_text(path.read_text().replace("e-06", "e-0x", 1))
    assert transient.main(["settling", str(tmp_path)]) == 1
    assert "settling_20_20.dat, line 2" in capsys.readouterr().err


def test_settling_command_missing_reference(tmp_path, capsys):
    settling_folder(tmp_path)
    (tmp_path / "settling_1_1_ref.dat").unlink()
    assert transient.main(["settling", str(tmp_path)]) == 1
    assert "settling_1_1_ref.dat is missing" in capsys.readouterr().err


def test_settling_windows_are_the_cases_of_the_pair(tmp_path):
    special = {"settling_20_1_y": (second_order(0.5), 2.1e-6)}
    settling_folder(tmp_path, special)
    cases = {name: (values, final) for name, values, final in transient.settling_cases(tmp_path)}
    assert len(cases) == 9
    values, final = cases["settling_20_1_y"]
    # the signal crosses 0.5 in the middle of its 10 ns edge, so the window starts 5 ns after 0 us,
    # and the wave is sampled every 1 ns
    assert values == pytest.approx(second_order(0.5)[5:], rel=1e-10)
    assert final == 2.1e-6


def test_settling_references_out_of_order_fail(tmp_path, capsys):
    settling_folder(tmp_path)
    path = tmp_path / "settling_20_20_ref.dat"
    write_table(path, {"v-sweep": [1.0, 3.0, 2.0], "i(vz)": [2.1e-6, 2.1e-6, 2.1e-6]})
    assert transient.main(["settling", str(tmp_path)]) == 1
    assert "the reference sweep runs over" in capsys.readouterr().err


def test_step_signal_with_two_steps_up_fails():
    time = [k * 1e-7 for k in range(1000)]
    signal = [step_signal(t, 1e-6, 20e-6) + step_signal(t, 40e-6, 60e-6) for t in time]
    with pytest.raises(transient.BenchError, match="rises 2 and falls 2 times"):
        transient.step_window(time, signal, "case")


def test_step_signal_that_never_steps_back_fails():
    time = [k * 1e-7 for k in range(1000)]
    with pytest.raises(transient.BenchError, match="rises 1 and falls 0 times"):
        transient.step_window(time, [step_signal(t, 1e-6, 1.0) for t in time], "case")


def test_step_just_too_early_fails_and_just_in_time_passes():
    time = [k * 1e-8 for k in range(10000)]
    lead = transient.STEP_LEAD
    start, stop = transient.step_window(time, [step_signal(t, lead, 50e-6) for t in time], "case")
    assert start == pytest.approx(EDGE / 2) and stop == pytest.approx(50e-6 - lead + EDGE / 2)
    with pytest.raises(transient.BenchError, match="after the start"):
        transient.step_window(time, [step_signal(t, lead - 2 * EDGE, 50e-6) for t in time], "case")


# command line

def test_unknown_bench(capsys):
    assert transient.main(["noise", "."]) == 2
    assert "usage" in capsys.readouterr().err


def test_no_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert transient.main(["ripple"]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err
