import math

import pytest

from turlix.bench import dc, wrdata

GRID = dc.GRID


# synthetic data

def grid_table(errors=None, order=None):
    """Transfer columns on the ideal law, with errors in percent of full scale at chosen (Ix, Iy)."""
    errors = errors or {}
    points = order or [(x, y) for y in GRID for x in GRID]
    table = {"v-sweep": [], "i(vmx)": [], "i(vmy)": [], "i(vmu)": [], "i(vz)": []}
    for index, (x, y) in enumerate(points):
        table["v-sweep"].append(float(index))
        table["i(vmx)"].append(x)
        table["i(vmy)"].append(y)
        table["i(vmu)"].append(dc.UNIT)
        table["i(vz)"].append(x * y / dc.UNIT + errors.get((x, y), 0.0) / 100 * dc.FULL_SCALE)
    return table


def mid_point(iz, celsius):
    return {"v(celsius)": [celsius], "i(vmx)": [20e-6], "i(vmy)": [10e-6], "i(vmu)": [10e-6], "i(vz)": [iz]}


def supply_table(currents):
    count = len(currents)
    return {
        "v(vdd)": [3.0 + 0.6 * k / (count - 1) for k in range(count)],
        "i(vmx)": [20e-6] * count,
        "i(vmy)": [10e-6] * count,
        "i(vmu)": [10e-6] * count,
        "i(vz)": list(currents),
    }


def vce_table(supplies=(3.0, 3.3, 3.6), special=None):
    """VCE columns at 0.7 V everywhere, but for {(row, hbt): volts}."""
    special = special or {}
    table = {name: [] for name in ("v(vdd)", "i(vmx)", "i(vmy)", "i(vmu)", *(f"vce_{hbt}" for hbt in dc.HBTS))}
    for vdd in supplies:
        for y in GRID:
            for x in GRID:
                row = len(table["v(vdd)"])
                table["v(vdd)"].append(vdd)
                table["i(vmx)"].append(x)
                table["i(vmy)"].append(y)
                table["i(vmu)"].append(dc.UNIT)
                for hbt in dc.HBTS:
                    table[f"vce_{hbt}"].append(special.get((row, hbt), 0.7))
    return table


def pole_table(pole, start=1e3, stop=1e9, per_decade=20, gain=1.0):
    count = round(math.log10(stop / start) * per_decade) + 1
    frequency = [start * 10 ** (k / per_decade) for k in range(count)]
    return {
        "frequency": frequency,
        "iz_mag": [gain / math.sqrt(1 + (f / pole) ** 2) for f in frequency],
        "ix_mag": [1.0] * count,
    }


def write_table(path, table):
    names = list(table)
    lines = [" ".join(names)]
    lines += [" ".join(f"{table[name][row]:.10e}" for name in names) for row in range(len(table[names[0]]))]
    path.write_text("\n".join(lines) + "\n")


# transfer

def test_transfer_by_hand():
    # Iz at (5 uA, 10 uA) is 5.3 uA against 5 uA: 0.3 / 40 = 0.75 % of full scale
    table = grid_table()
    row = next(k for k in range(25) if table["i(vmx)"][k] == 5e-6 and table["i(vmy)"][k] == 10e-6)
    table["i(vz)"][row] = 5.3e-6
    error, x, y, z = dc.transfer_error(table)
    assert error == pytest.approx(0.75, rel=1e-9)
    assert (x, y, z) == (5e-6, 10e-6, 5.3e-6)


def test_transfer_just_past_limit():
    assert dc.transfer_error(grid_table({(20e-6, 20e-6): -3.01}))[0] == pytest.approx(3.01)
    assert dc.transfer_error(grid_table({(20e-6, 20e-6): 2.99}))[0] == pytest.approx(2.99)


@pytest.mark.parametrize("place", [0, 24])
def test_transfer_worst_first_and_last(place):
    order = [(x, y) for y in GRID for x in GRID]
    worst, other = order[place], order[24 - place]
    error, x, y, _ = dc.transfer_error(grid_table({worst: 1.5, other: -1.2}, order))
    assert error == pytest.approx(1.5)
    assert (x, y) == worst


def test_transfer_needs_25_points():
    table = {name: values[:24] for name, values in grid_table().items()}
    with pytest.raises(dc.BenchError, match="24 rows"):
        dc.transfer_error(table)


def test_transfer_rejects_a_repeated_point():
    table = grid_table()
    table["i(vmx)"][1] = table["i(vmx)"][0]
    with pytest.raises(dc.BenchError, match="twice"):
        dc.transfer_error(table)


def test_transfer_rejects_an_off_grid_current():
    table = grid_table()
    table["i(vmy)"][3] = 3e-6
    with pytest.raises(dc.BenchError, match="not a grid current"):
        dc.transfer_error(table)


# drift

@pytest.mark.parametrize("share, above", [(2.01, True), (1.99, True), (2.01, False), (1.99, False)])
def test_drift_just_past_limit_both_signs(share, above):
    room = 20e-6
    hot = room * (1 + (share if above else -share) / 100)
    assert dc.drift(mid_point(hot, 125), mid_point(room, 27), 125) == pytest.approx(share)


def test_drift_rejects_a_wrong_temperature():
    with pytest.raises(dc.BenchError, match="ran at 27 C"):
        dc.drift(mid_point(20e-6, 27), mid_point(20e-6, 27), -40)
    with pytest.raises(dc.BenchError, match="ran at 125 C"):
        dc.drift(mid_point(20e-6, 125), mid_point(20e-6, 125), 125)


def test_drift_rejects_other_inputs():
    corner = mid_point(20e-6, 125)
    corner["i(vmy)"] = [20e-6]
    with pytest.raises(dc.BenchError, match="Iy"):
        dc.drift(corner, mid_point(20e-6, 27), 125)


# supply

def test_supply_just_past_limit():
    assert dc.supply_change(supply_table([20e-6] * 30 + [20.102e-6]))[0] == pytest.approx(0.51, abs=1e-3)
    assert dc.supply_change(supply_table([20e-6] * 30 + [20.098e-6]))[0] == pytest.approx(0.49, abs=1e-3)


@pytest.mark.parametrize("rising", [True, False])
def test_supply_extremes_first_and_last(rising):
    currents = [20e-6 + k * 1e-9 for k in range(13)]
    table = supply_table(currents if rising else currents[::-1])
    change, low, high = dc.supply_change(table)
    assert change == pytest.approx(100 * 12e-9 / (sum(currents) / 13))
    assert (low, high) == ((3.0, 3.6) if rising else (3.6, 3.0))


def test_supply_rejects_a_short_or_coarse_sweep():
    table = supply_table([20e-6] * 13)
    with pytest.raises(dc.BenchError, match="not 3 to 3.6 V"):
        dc.supply_change({name: values[:-1] for name, values in table.items()})
    with pytest.raises(dc.BenchError, match="coarser"):
        dc.supply_change(supply_table([20e-6] * 12))


# vce

def test_vce_just_past_limits():
    highest, lowest = dc.vce_extremes(vce_table(special={(10, "q3"): 1.21, (40, "qr"): 0.34}))
    assert highest[:2] == (1.21, "Q3")
    assert lowest[:2] == (0.34, "QR")
    highest, lowest = dc.vce_extremes(vce_table(special={(10, "q3"): 1.19, (40, "qr"): 0.36}))
    assert highest[0] == 1.19 and lowest[0] == 0.36


@pytest.mark.parametrize("first", [True, False])
def test_vce_extremes_first_and_last(first):
    top, bottom = ((0, "q1"), (74, "qr")) if first else ((74, "qr"), (0, "q1"))
    highest, lowest = dc.vce_extremes(vce_table(special={top: 0.95, bottom: 0.45}))
    assert highest[:2] == (0.95, top[1].upper())
    assert lowest[:2] == (0.45, bottom[1].upper())
    assert highest[2:] == ((3.0, 1e-6, 1e-6) if first else (3.6, 20e-6, 20e-6))


def test_vce_reports_the_point():
    highest, _ = dc.vce_extremes(vce_table(special={(25 + 7, "q2"): 1.0}))
    assert highest == (1.0, "Q2", 3.3, 5e-6, 2e-6)


def test_vce_needs_every_supply_and_grid_point():
    with pytest.raises(dc.BenchError, match="VDD 3.3 V"):
        dc.vce_extremes(vce_table(supplies=(3.0, 3.6)))
    table = {name: values[:-1] for name, values in vce_table().items()}
    with pytest.raises(dc.BenchError, match="24 grid points"):
        dc.vce_extremes(table)
    with pytest.raises(dc.BenchError, match="outside"):
        dc.vce_extremes(vce_table(supplies=(2.9, 3.0, 3.3, 3.6)))


# isupply

def test_supply_current_just_past_limit():
    row = {"i(vsup)": [-250.1e-6], "i(vmx)": [20e-6], "i(vmy)": [20e-6], "i(vmu)": [10e-6]}
    assert dc.supply_current(row) == pytest.approx(250.1)
    row["i(vsup)"] = [-249.9e-6]
    assert dc.supply_current(row) == pytest.approx(249.9)


def test_supply_current_rejects_wrong_inputs_and_sign():
    row = {"i(vsup)": [-200e-6], "i(vmx)": [20e-6], "i(vmy)": [10e-6], "i(vmu)": [10e-6]}
    with pytest.raises(dc.BenchError, match="Iy"):
        dc.supply_current(row)
    row = {"i(vsup)": [200e-6], "i(vmx)": [20e-6], "i(vmy)": [20e-6], "i(vmu)": [10e-6]}
    with pytest.raises(dc.BenchError, match="delivers"):
        dc.supply_current(row)


# ac

def test_bandwidth_of_one_pole():
    # a single pole is exactly 3.01 dB down at its own frequency
    crossing, gain = dc.bandwidth(pole_table(2.2e6, gain=1.0004))
    assert crossing == pytest.approx(2.2e6, rel=2e-3)
    assert gain == pytest.approx(1.0004, rel=1e-6)


def test_bandwidth_just_past_limit():
    assert dc.bandwidth(pole_table(4.95e6))[0] < 5e6
    assert dc.bandwidth(pole_table(5.05e6))[0] > 5e6


def test_bandwidth_takes_the_first_crossing():
    table = pole_table(3e6)
    # a second dip much later must not move the figure
    table["iz_mag"][-1] = 1e-3
    assert dc.bandwidth(table)[0] == pytest.approx(3e6, rel=2e-3)


def test_bandwidth_fails_without_a_crossing():
    with pytest.raises(dc.BenchError, match="never falls 3 dB"):
        dc.bandwidth(pole_table(5e9))


def test_bandwidth_needs_a_low_start():
    with pytest.raises(dc.BenchError, match="within a decade"):
        dc.bandwidth(pole_table(2e6, start=1e6))


# files and command line

def test_read_table(tmp_path):
    path = tmp_path / "transfer.dat"
    write_table(path, grid_table())
    table = dc.read_table(path)
    assert list(table) == ["v-sweep", "i(vmx)", "i(vmy)", "i(vmu)", "i(vz)"]
    assert len(table["i(vz)"]) == 25


def test_read_table_missing_and_empty(tmp_path):
    with pytest.raises(dc.BenchError, match="missing"):
        dc.read_table(tmp_path / "none.dat")
    (tmp_path / "empty.dat").write_text("")
    with pytest.raises(dc.BenchError, match="empty"):
        dc.read_table(tmp_path / "empty.dat")
    (tmp_path / "header.dat").write_text(" v-sweep i(vz)\n")
    with pytest.raises(dc.BenchError, match="no data"):
        dc.read_table(tmp_path / "header.dat")


@pytest.mark.parametrize("line, message", [
    ("1.0 2.0", "2 fields"),
    ("1.0 2.0 3.0 4.0 abc", "not a number"),
    ("1.0 2.0 3.0 4.0 nan", "is nan"),
    ("1.0 2.0 3.0 -inf 5.0", "is -inf"),
])
def test_read_table_garbled(tmp_path, line, message):
    path = tmp_path / "transfer.dat"
    write_table(path, grid_table())
    text = path.read_text().splitlines()
    text[7] = line
    path.write_text("\n".join(text) + "\n")
    with pytest.raises(dc.BenchError, match=message):
        dc.read_table(path)


@pytest.mark.parametrize("rows, message", [
    (["2e-05", "2.1e-05"], "not one positive"),
    (["0"], "not one positive"),
    (["-2e-05"], "not one positive"),
])
def test_one_positive_value(tmp_path, rows, message):
    path = tmp_path / "iz.dat"
    path.write_text(" i(vz)\n 2e-05\n")
    assert wrdata.one_positive(path, "i(vz)") == 2e-05
    path.write_text(" i(vz)\n" + "".join(f" {row}\n" for row in rows))
    with pytest.raises(wrdata.BenchError, match=message):
        wrdata.one_positive(path, "i(vz)")
    with pytest.raises(wrdata.BenchError, match="no column"):
        wrdata.one_positive(path, "i(vx)")
    with pytest.raises(wrdata.BenchError, match="missing"):
        wrdata.one_positive(tmp_path / "none.dat", "i(vz)")


def test_main_prints_the_figure(tmp_path, capsys):
    write_table(tmp_path / "transfer.dat", grid_table({(2e-6, 5e-6): 0.4}))
    assert dc.main(["transfer", str(tmp_path)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == "error_fs_pct = 0.4"
    assert "Ix 2 uA, Iy 5 uA" in lines[1]


def test_main_fails_on_a_missing_file(tmp_path, capsys):
    assert dc.main(["vce", str(tmp_path)]) == 1
    assert "vce.dat is missing" in capsys.readouterr().err


def test_main_drift_needs_the_corner_temperature(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    write_table(tmp_path / "drift_corner.dat", mid_point(20e-6, 27))
    write_table(tmp_path / "drift_27.dat", mid_point(20e-6, 27))
    assert dc.main(["drift", str(tmp_path)]) == 1
    assert "SIGNOFF_TEMP" in capsys.readouterr().err
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert dc.main(["drift", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines()[0] == "drift_pct = 0"


def test_main_rejects_an_unknown_bench(tmp_path, capsys):
    assert dc.main(["noise", str(tmp_path)]) == 1
    assert "unknown bench" in capsys.readouterr().err


@pytest.mark.parametrize("share, accepted", [(0.9e-5, True), (1.1e-5, False)])
def test_grid_current_just_inside_and_past_the_tolerance(share, accepted):
    current = 20e-6 * (1 + share)
    if accepted:
        assert dc.grid_level(current) == 20e-6
    else:
        with pytest.raises(dc.BenchError, match="not a grid current"):
            dc.grid_level(current)
