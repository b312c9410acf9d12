import dataclasses
import math
import os
import pathlib
import re
import shutil
import subprocess

import pytest

from turlix import devices, fit_kit, kit_figures, merge, netlist
from turlix.sizing import kit, muldiv
from turlix.sizing.__main__ import main

KIT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"
TT_MODELS = f"""\
.lib {KIT}/models/cornerMOShv.lib mos_tt
.lib {KIT}/models/cornerHBT.lib hbt_typ
.lib {KIT}/models/cornerRES.lib res_typ
.lib {KIT}/models/cornerCAP.lib cap_typ
.temp 27
"""
NODES = ("A", "C", "K", "Y", "U", "KC", "YC", "ZC", "UC", "Z", "GB", "RD")
TT_POINTS = ((1e-6, 1e-6), (20e-6, 20e-6), muldiv.MID_SCALE)


def run_ngspice(folder, deck):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the path")
    if not (KIT / ".spiceinit").is_file():
        pytest.fail(f"no .spiceinit in {KIT}")
    shutil.copy(KIT / ".spiceinit", folder / ".spiceinit")
    (folder / "run.sp").write_text(deck)
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT.parents[2]))
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=environment)
    if run.returncode != 0 or re.search(r"^Error|aborted|singular", run.stdout + run.stderr, re.MULTILINE):
        pytest.fail(f"ngspice failed:\n{run.stdout[-3000:]}\n{run.stderr[-3000:]}")
    return run.stdout


@pytest.fixture(scope="module")
def ngspice_points(tmp_path_factory):
    """Node voltages of the schematic at tt, one operating point a grid point, from one ngspice run."""
    # the junctions are merged into one instance each, because ngspice takes tens of minutes
    # over the operating points of the unmerged array at the built unit count
    folder = tmp_path_factory.mktemp("muldiv_tt")
    schematic = "\n".join(netlist.cell_lines("muldiv")) + "\n"
    (folder / "muldiv.spice").write_text(merge.merge(schematic).text)
    control = []
    for index, (ix, iy) in enumerate(TT_POINTS):
        control += [f"alter iix = {ix}", f"alter iiy = {iy}", "op", f"echo point {index}",
                    "print " + " ".join(f"v(xdut.{node.lower()})" for node in NODES)]
    deck = f"""* muldiv operating points at tt
{TT_MODELS}.include muldiv.spice
vsup vdd 0 3.3
xdut vdd 0 ix iy iu iz muldiv
iix ix 0 1u
iiy iy 0 1u
iiu iu 0 10u
vz iz 0 1.5
.control
{chr(10).join(control)}
.endc
.end
"""
    output = run_ngspice(folder, deck)
    points = []
    for index in range(len(TT_POINTS)):
        block = output.split(f"point {index}\n", 1)
        assert len(block) == 2, output
        voltages = {"VDD": 3.3}
        for node in NODES:
            found = re.search(rf"^v\(xdut\.{node.lower()}\)\s*=\s*(\S+)", block[1], re.MULTILINE)
            assert found, f"no v({node}) after point {index}:\n{block[1][:2000]}"
            voltages[node] = float(found.group(1))
        points.append(voltages)
    return points


def simulated_point(point, voltages):
    vce = {"Q1": voltages["KC"], "Q2": voltages["YC"] - voltages["A"], "Q3": voltages["ZC"] - voltages["C"],
           "Q4": voltages["UC"], "QR": voltages["RD"]}
    return dataclasses.replace(point, voltages=voltages, vce=vce)


@pytest.mark.parametrize("index", range(len(TT_POINTS)))
def test_lines_against_ngspice_at_tt(ngspice_points, index):
    # the VDS,sat terms are sizing's own on both sides, so the node voltages are what is compared
    ix, iy = TT_POINTS[index]
    predicted = muldiv.operating_point("tt", ix, iy)
    simulated = simulated_point(predicted, ngspice_points[index])
    misses = []
    for name, line in muldiv.HEADROOM_LINES.items():
        ours, theirs = line.measure(predicted), line.measure(simulated)
        if abs(ours - theirs) > 0.030:
            misses.append(f"{name}: sizing {ours:.3f} V, ngspice {theirs:.3f} V")
    for hbt in predicted.vce:
        ours, theirs = predicted.vce[hbt], simulated.vce[hbt]
        if abs(ours - theirs) > 0.030:
            misses.append(f"VCE {hbt}: sizing {ours:.3f} V, ngspice {theirs:.3f} V")
    assert not misses, f"({ix * 1e6:g}, {iy * 1e6:g}) uA: " + "; ".join(misses)


def test_sink_saturation_voltage_against_ngspice(tmp_path):
    # the sink at A is ten NMOS units at 5 uA each, so one unit at 5 uA has its knee; the knee
    # is read where the current reaches 95 % of the saturation line fitted over VDS of 0.6 to
    # 1.2 V, because DIBL tilts that line by more than 10 % from the knee to 1 V
    model, params = muldiv.NMOS_UNIT
    deck = f"""* knee of an SA unit at 5 uA
{TT_MODELS}iref 0 g 5u
xref g g 0 0 {model} {params}
vg gs 0 0
vd d 0 1
xsa d gs 0 0 {model} {params}
.control
op
let vgs = v(g)
alter vg = vgs
dc vd 0 1.2 0.002
wrdata knee.dat i(vd)
.endc
.end
"""
    run_ngspice(tmp_path, deck)
    rows = [[float(value) for value in line.split()] for line in (tmp_path / "knee.dat").read_text().splitlines()
            if line.strip()]
    curve = [(drain, -current) for drain, current in rows]
    line = [(drain, current) for drain, current in curve if 0.6 <= drain <= 1.2]
    mean_drain = sum(drain for drain, _ in line) / len(line)
    mean_current = sum(current for _, current in line) / len(line)
    slope = (sum((drain - mean_drain) * (current - mean_current) for drain, current in line)
             / sum((drain - mean_drain) ** 2 for drain, _ in line))
    knee = next(drain for drain, current in curve
                if drain > 0 and current >= 0.95 * (mean_current + slope * (drain - mean_drain)))
    predicted = muldiv.operating_point("tt", 20e-6, 20e-6).saturation["SA"]
    assert predicted == pytest.approx(knee, rel=0.3)


# kit figures

def test_kit_figures_cover_every_length_and_corner():
    for kind, length in fit_kit.lengths():
        for where in kit.CORNERS:
            assert (devices.MOS_MODELS[kind], length, where.mos, where.temperature) in kit_figures.MOS
    for where in kit.CORNERS:
        assert (where.hbt, where.temperature) in kit_figures.HBT
    for model, params in fit_kit.resistors():
        for where in kit.CORNERS:
            assert (model, params, where.hbt, where.temperature) in kit_figures.RESISTOR


def test_compensation_resistor_by_hand():
    # rhigh is 1360 ohm a square on a width 40 nm narrower than drawn; the heads add a little
    squares = 1.3 / (2 - 0.04)
    assert muldiv.resistance("RZK", kit.corner("tt")) == pytest.approx(1360 * squares, rel=0.15)


def test_resistor_corners_straddle_typical():
    typical = muldiv.resistance("RZK", kit.corner("tt"))
    high = kit_figures.RESISTOR[("rhigh", "w=2u l=1.3u", "wcs", 27)]
    low = kit_figures.RESISTOR[("rhigh", "w=2u l=1.3u", "bcs", 27)]
    assert low < typical < high


def test_missing_resistor_figures_fail(monkeypatch):
    monkeypatch.setattr(kit_figures, "RESISTOR", {})
    with pytest.raises(ValueError, match="no kit figures for rhigh"):
        muldiv.resistance("RZK", kit.corner("tt"))


@pytest.mark.parametrize("temperature, expected", [(-40, 0.673), (27, 0.556), (125, 0.374)])
def test_vbe_against_the_architecture_table(temperature, expected):
    # VBE of a unit at 16 nA, typical HBT, as read from ngspice for the architecture
    figures = devices.HbtFigures(*kit_figures.HBT[("typ", temperature)])
    vbe = devices.base_voltage(figures, 16e-9, devices.thermal_voltage(temperature))
    assert vbe == pytest.approx(expected, abs=0.003)


def test_hbt_corners_straddle_typical():
    def vbe(corner):
        figures = devices.HbtFigures(*kit_figures.HBT[(corner, 27)])
        return devices.base_voltage(figures, 1e-6, devices.thermal_voltage(27))
    assert 0.004 < vbe("wcs") - vbe("typ") < 0.015
    assert 0.004 < vbe("typ") - vbe("bcs") < 0.015


def test_missing_length_fails():
    with pytest.raises(ValueError, match="no kit figures"):
        kit.part("sg13_hv_nmos", "w=10u l=3u ng=1", 1, kit.corner("tt"))


@pytest.mark.parametrize("name", ["nokit", "", "TT", "ss_wcs"])
def test_unknown_corner_fails(name):
    with pytest.raises(ValueError, match="unknown corner"):
        muldiv.operating_point(name, 1e-6, 1e-6)


@pytest.mark.parametrize("params", ["w=10u ng=1", "l=1u", "w=0u l=1u", ""])
def test_garbled_device_params_fail(params):
    with pytest.raises(ValueError):
        devices.squares(params)


def test_gate_voltage_inverts_drain_current():
    figures = devices.MosFigures(*kit_figures.MOS[("sg13_hv_nmos", 1.0, "tt", 27)])
    thermal = devices.thermal_voltage(27)
    for current in (1e-7, 5e-6, 50e-6):
        gate = devices.gate_voltage(figures, 40, thermal, current, 1.2, 1.5)
        assert devices.drain_current(figures, 40, thermal, gate, 1.2, 1.5) == pytest.approx(current, rel=1e-6)


def test_body_effect_raises_vgs():
    figures = devices.MosFigures(*kit_figures.MOS[("sg13_hv_nmos", 1.0, "tt", 27)])
    thermal = devices.thermal_voltage(27)
    grounded = devices.gate_voltage(figures, 100, thermal, 7.5e-6, 0.0, 1.5)
    lifted = devices.gate_voltage(figures, 100, thermal, 7.5e-6, 1.4, 1.5)
    assert 0.2 < lifted - grounded < 0.45


def test_unreachable_current_fails():
    figures = devices.MosFigures(*kit_figures.MOS[("sg13_hv_nmos", 1.0, "tt", 27)])
    with pytest.raises(ValueError, match="out of reach"):
        devices.gate_voltage(figures, 1, devices.thermal_voltage(27), 1.0, 0.0, 1.0)
    with pytest.raises(ValueError, match="positive"):
        devices.gate_voltage(figures, 1, devices.thermal_voltage(27), 0.0, 0.0, 1.0)


def test_charge_solves_its_equation():
    for drive in (-30.0, -1.0, 0.0, 1.5, 40.0):
        charge = devices.charge(drive)
        assert 2 * charge + math.log(charge) == pytest.approx(drive, abs=1e-9)


def test_fit_recovers_a_line():
    points = [(x, 0.3 + 2.5 * x) for x in (0.0, 0.5, 1.0, 2.0)]
    values = fit_kit.levenberg_marquardt(lambda v: [v[0] + v[1] * x - y for x, y in points], [0.0, 0.0],
                                         ((-10, 10), (-10, 10)))
    assert values == pytest.approx([0.3, 2.5], abs=1e-6)


def test_garbled_ngspice_table_fails(tmp_path):
    path = tmp_path / "nmos.dat"
    path.write_text(" v-sweep i(vd0_0)\n 0.1 -1e-9\n 0.2\n")
    with pytest.raises(RuntimeError, match="unreadable"):
        fit_kit.read_columns(path)
    path.write_text("")
    with pytest.raises(RuntimeError, match="unreadable"):
        fit_kit.read_columns(path)


def test_short_body_sweep_fails():
    header = ["v-sweep", "i(vd0_0)", "i(vd0_1)", "i(vd0_2)"]
    table = [[gate / 100, -1e-6, -1e-6, -1e-6] for gate in range(10)]
    with pytest.raises(RuntimeError, match="body steps"):
        fit_kit.mos_points("n", 0, header, table)


# operating point inputs

@pytest.mark.parametrize("ix, iy", [(-1e-6, 1e-6), (1e-6, 0.0), (float("nan"), 1e-6), ("1u", 1e-6)])
def test_bad_input_current_fails(ix, iy):
    with pytest.raises(ValueError, match="positive"):
        muldiv.operating_point("tt", ix, iy)


def test_output_above_the_sink_at_c_fails():
    with pytest.raises(ValueError, match="sink SC"):
        muldiv.operating_point("tt", 30e-6, 20e-6)


def test_emitter_current_of_q2_above_the_sink_at_a_fails():
    with pytest.raises(ValueError, match="sink SA"):
        muldiv.operating_point("tt", 1e-6, 60e-6)


# headroom words

def test_just_past_a_bound_is_a_miss():
    assert muldiv.word(0.149, 0.15, True) == "miss"
    assert muldiv.word(0.15, 0.15, True) == "pass"
    assert muldiv.word(0.161, 0.16, False) == "miss"
    assert muldiv.word(0.16, 0.16, False) == "pass"


@pytest.mark.parametrize("pairs", [[(0.2, "a"), (0.1, "b")], [(0.1, "b"), (0.2, "a")]])
def test_extreme_in_both_orders(pairs):
    assert muldiv.extreme(pairs, True) == (0.1, "b")
    assert muldiv.extreme(pairs, False) == (0.2, "a")


def test_extreme_of_nothing_fails():
    with pytest.raises(ValueError):
        muldiv.extreme([], True)


@pytest.mark.parametrize("sign", [1, -1])
def test_judge_picks_the_worst_point(sign):
    low = muldiv.Line("test", "test", 0.0, True, lambda point: sign * point.ix, ("tt",), ())
    high = dataclasses.replace(low, lower=False)
    (least, least_point), = muldiv.judge(low)
    (greatest, greatest_point), = muldiv.judge(high)
    first, last = muldiv.INPUT_GRID[0], muldiv.INPUT_GRID[-1]
    assert least_point.ix == (first if sign > 0 else last)
    assert greatest_point.ix == (last if sign > 0 else first)
    assert least == sign * least_point.ix and greatest == sign * greatest_point.ix


def test_every_line_printed_with_its_word():
    rows = [row for row in muldiv.headroom_table() if row.startswith("| ") and not row.startswith("| line")]
    expected = sum(len(line.supplies or (None,)) for line in muldiv.HEADROOM_LINES.values())
    assert len(rows) == expected
    for row in rows:
        cells = [cell.strip() for cell in row.strip("|").split("|")]
        value, bound, result = float(cells[2]), cells[3], cells[4]
        relation, limit = bound.split()
        assert result == muldiv.word(value, float(limit), relation == ">=")


# matching and unit count

def test_monte_carlo_budget_by_hand_at_16_units():
    found = muldiv.candidate(16)
    assert found.hbt_sigma == pytest.approx(0.10 * math.sqrt(4 / 16), rel=1e-12)
    assert found.hbt_sigma == pytest.approx(0.050, abs=1e-12)
    assert found.sigma == pytest.approx(math.sqrt(0.05 ** 2 + 4 * 0.00141 ** 2), rel=1e-12)
    predicted = kit.mirror_plan("p").sigma_ratio
    assert found.predicted_mirror_sigma == pytest.approx(2 * predicted, rel=1e-12)
    assert found.sites == 10 and found.emitters == 100
    assert found.side == pytest.approx(71.0)


def test_unit_count_is_the_smallest_passing_candidate():
    found = muldiv.candidates()
    chosen = muldiv.smallest_passing(found)
    assert chosen.units == muldiv.FULL_SIZE_UNITS == 784
    assert chosen.sites == 58 and chosen.emitters == 3364
    assert chosen.above_limit == pytest.approx(0.0043, abs=0.0001)
    assert all(item.above_limit > muldiv.ABOVE_LIMIT for item in found if item.units < chosen.units)


def mirror_sigma_on_the_limit(units):
    """Measured mirror sigma at which the estimate at units reads above 1 % exactly 1 % of the time."""
    low, high = 1e-5, 0.01
    for _ in range(100):
        middle = (low + high) / 2
        if muldiv.candidate(units, middle).above_limit > muldiv.ABOVE_LIMIT:
            high = middle
        else:
            low = middle
    return (low + high) / 2


def test_mirror_sigma_just_past_the_limit_moves_the_count_up():
    edge = mirror_sigma_on_the_limit(784)
    assert edge == pytest.approx(0.00169, abs=0.00001)
    assert muldiv.smallest_passing(muldiv.candidates(edge * (1 - 1e-6))).units == 784
    assert muldiv.smallest_passing(muldiv.candidates(edge * (1 + 1e-6))).units == 900


def test_mirror_sigma_past_every_count_fails():
    edge = mirror_sigma_on_the_limit(900)
    assert muldiv.smallest_passing(muldiv.candidates(edge * (1 - 1e-6))).units == 900
    with pytest.raises(ValueError, match="no unit count"):
        muldiv.smallest_passing(muldiv.candidates(edge * (1 + 1e-6)))


def test_emitter_limit_one_below_the_sites_excludes_the_count():
    assert [item.units for item in muldiv.candidates(emitter_limit=3364)][-1] == 784
    assert muldiv.smallest_passing(muldiv.candidates(emitter_limit=3364)).units == 784
    assert [item.units for item in muldiv.candidates(emitter_limit=3363)][-1] == 676
    with pytest.raises(ValueError, match="npn13G2.bR"):
        muldiv.candidate(784, emitter_limit=3363)
    with pytest.raises(ValueError, match="no unit count"):
        muldiv.smallest_passing(muldiv.candidates(emitter_limit=3363))


@pytest.mark.parametrize("counts, chosen", [((784, 900), 784), ((900, 784), 784),
                                            ((676, 900), 900), ((900, 676), 900)])
def test_choice_does_not_follow_the_order(counts, chosen):
    assert muldiv.smallest_passing([muldiv.candidate(units) for units in counts]).units == chosen


def test_no_candidate_fails():
    with pytest.raises(ValueError, match="no unit count"):
        muldiv.smallest_passing([])


@pytest.mark.parametrize("sigma", [-0.00141, 0.0, float("nan"), float("inf"), "0.141 %", None, True])
def test_garbled_mirror_sigma_fails(sigma):
    with pytest.raises(ValueError, match="mirror ratio sigma"):
        muldiv.candidates(sigma)
    with pytest.raises(ValueError, match="mirror ratio sigma"):
        muldiv.candidate(784, sigma)


@pytest.mark.parametrize("limit", [-1, 0, 3364.0, "4000", True])
def test_garbled_emitter_limit_fails(limit):
    with pytest.raises(ValueError, match="emitter limit"):
        muldiv.candidates(emitter_limit=limit)


def test_report_names_the_count_the_rule_and_the_run():
    report = muldiv.muldiv_report()
    assert "The full-size array has 784 units a junction on 58 x 58 sites" in report
    assert "The block is built with 784 units a junction, and its loops" in report
    assert "with a probability of at most 1 %" in report
    assert "0.141 % over 40 samples at tt (signoff run signoff/primitives.toml of 2026-12-24, commit bdc6bff)" in report
    assert "| mirror sigma, predicted (%) | mirror sigma, measured (%) |" in report
    assert "| 784 | 58 x 58 | 3364 | 0.71 | 0.30 | 0.28 | 0.77 | 0.00429 |" in report


def chi_square_tail(freedom, start):
    """Upper tail of the chi-square density by Simpson's rule, out to where it is negligible."""
    def density(value):
        half = freedom / 2
        return math.exp((half - 1) * math.log(value) - value / 2 - half * math.log(2) - math.lgamma(half))
    end = start + 400.0
    steps = 40000
    width = (end - start) / steps
    total = density(start) + density(end)
    for index in range(1, steps):
        total += density(start + index * width) * (4 if index % 2 else 2)
    return total * width / 3


@pytest.mark.parametrize("sigma", [0.0079, 0.0096, 0.0125])
def test_chi_square_probability_against_integration(sigma):
    # 0.0079 and 0.0096 land on the continued fraction, 0.0125 on the series
    start = 39 * (0.01 / sigma) ** 2
    assert muldiv.estimate_above(sigma) == pytest.approx(chi_square_tail(39, start), rel=1e-6)


def test_true_sigma_of_0_79_percent_reads_above_1_percent_once_in_a_hundred():
    assert 0.005 < muldiv.estimate_above(0.0079) < 0.02


def test_bad_gamma_arguments_fail():
    with pytest.raises(ValueError):
        muldiv.regularized_gamma_upper(0, 1.0)
    with pytest.raises(ValueError):
        muldiv.regularized_gamma_upper(1.0, -0.1)
    with pytest.raises(ValueError):
        muldiv.estimate_above(0.0)


def test_largest_candidate_is_900():
    found = muldiv.candidates()
    assert [candidate.units for candidate in found][-1] == 900
    assert found[-1].emitters == 3844
    assert {16, 100, 400, 900} <= {candidate.units for candidate in found}


def test_unit_count_past_the_emitter_limit_fails():
    with pytest.raises(ValueError, match="npn13G2.bR"):
        muldiv.candidate(1024)


@pytest.mark.parametrize("units", [625, 17, 0, -16, 16.0, "16", True])
def test_unit_count_that_does_not_tile_fails(units):
    with pytest.raises(ValueError):
        muldiv.candidate(units)


def test_monte_carlo_time_does_not_follow_the_unit_count():
    report = muldiv.muldiv_report()
    assert "took 7.3 s with m = 16 and 7.5 s with m = 900" in report
    assert "40 samples take about 5 CPU-minutes" in report
    assert "Monte Carlo, 40 samples" not in report


# command line

def test_muldiv_report_is_written(tmp_path):
    path = tmp_path / "muldiv" / "sizing.md"
    main(["--cell", "muldiv", "-o", str(path)])
    text = path.read_text()
    assert text.startswith("# muldiv sizing")
    for heading in ("## Unit count", "## Headroom", "## Collector-emitter voltages", "## Kit figures"):
        assert heading in text


def test_old_call_still_writes_the_mirror_report(tmp_path):
    path = tmp_path / "sizing.md"
    main(["-o", str(path)])
    assert "| mirror_p_1to1 | M1, M2 |" in path.read_text()


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(SystemExit) as stopped:
        main(["--cell", "nokit", "-o", str(tmp_path / "x.md")])
    assert stopped.value.code != 0
