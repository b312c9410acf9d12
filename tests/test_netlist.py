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


@pytest.mark.parametrize("name, rail, model", [
    ("mirror_p_1to1", "VDD", "sg13_hv_pmos"),
    ("mirror_n_1to1", "VSS", "sg13_hv_nmos"),
])
def test_mirror_ports_and_devices(name, rail, model):
    from turlix import sizing

    lines = netlist.cell_lines(name)
    assert lines[0] == f".subckt {name} {rail} IN OUT VC"
    assert lines[-1] == ".ends"
    plan = sizing.cell_plan(name)
    found = devices(lines)
    assert all(d[5] == model and d[4] == rail for d in found)
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in lines)
    assert len({d[0] for d in found}) == len(found)

    def count(drain, gate, source, length):
        return sum(1 for d in found if d[1:4] == [drain, gate, source] and f"l={length:g}u" in d)

    # each role once an instance of its plan, and a dummy at both ends of each row
    assert count("D1", "IN", rail, plan.mirror.length) == plan.mirror.instances
    assert count("D2", "IN", rail, plan.mirror.length) == plan.mirror.instances
    assert count("IN", "VC", "D1", plan.cascode.length) == plan.cascode.instances
    assert count("OUT", "VC", "D2", plan.cascode.length) == plan.cascode.instances
    dummies = [d for d in found if d[0].startswith("XD")]
    assert len(dummies) == 4
    assert all(d[1:5] == [rail] * 4 for d in dummies)


def test_mirror_without_a_plan_fails():
    with pytest.raises(ValueError, match="no mirror plan"):
        netlist.cell_lines("mirror_p_2to1")
