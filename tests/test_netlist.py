import re

import pytest

from turlix import netlist, placement


@pytest.fixture(scope="module")
def array_lines():
    return netlist.cell_lines("hbt_array_16")


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_array_ports(array_lines):
    assert array_lines[0] == ".subckt hbt_array_16 C1 B1 E1 C2 B2 E2 C3 B3 E3 C4 B4 E4 VSS"
    assert array_lines[-1] == ".ends"


def test_array_units_per_junction(array_lines):
    for index in range(1, 5):
        units = [d for d in devices(array_lines) if d[1:4] == [f"C{index}", f"B{index}", f"E{index}"]]
        assert len(units) == 16


def test_array_dummies_tied_to_ground(array_lines):
    dummies = [d for d in devices(array_lines) if d[0].startswith("XD")]
    assert len(dummies) == 36
    assert all(d[1:5] == ["VSS"] * 4 for d in dummies)


def test_array_kit_device_and_no_multiplier(array_lines):
    for device in devices(array_lines):
        assert device[5:] == ["npn13G2", "Nx=1"]
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in array_lines)


def test_array_instance_names_unique(array_lines):
    names = [d[0] for d in devices(array_lines)]
    assert len(names) == len(set(names)) == 100


def test_title_line(tmp_path):
    out = tmp_path / "hbt_array_16.spice"
    netlist.main(["hbt_array_16", "-o", str(out)])
    first = out.read_text().splitlines()[0]
    assert first.startswith("* hbt_array_16")


def test_unknown_cell_fails():
    with pytest.raises(ValueError):
        netlist.cell_lines("nokit_cell_1")


def test_array_size_that_does_not_tile_fails():
    with pytest.raises(placement.PlacementError):
        netlist.cell_lines("hbt_array_15")


def test_garbled_array_name_fails():
    with pytest.raises(ValueError):
        netlist.cell_lines("hbt_array_sixteen")
