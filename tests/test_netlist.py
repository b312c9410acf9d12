import math
import re

import pytest

from turlix import netlist, placement
from turlix.sizing.muldiv import UNITS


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
    from turlix.sizing.mirror import cell_plan

    lines = netlist.cell_lines(name)
    assert lines[0] == f".subckt {name} {rail} IN OUT VC"
    assert lines[-1] == ".ends"
    plan = cell_plan(name)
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


# muldiv

KIT_MODELS = {"npn13G2", "sg13_hv_nmos", "sg13_hv_pmos", "cap_cmim", "rhigh", "mirror_p_1to1"}


@pytest.fixture(scope="module")
def muldiv_lines():
    lines = netlist.cell_lines("muldiv")
    return lines[:lines.index(".ends") + 1]


def test_muldiv_ports(muldiv_lines):
    assert muldiv_lines[0] == ".subckt muldiv VDD VSS IX IY IU IZ"
    assert muldiv_lines[-1] == ".ends"


def test_muldiv_brings_its_mirror_cell():
    lines = netlist.cell_lines("muldiv")
    assert ".subckt mirror_p_1to1 VDD IN OUT VC" in lines


def test_muldiv_loop_units_and_dummies(muldiv_lines):
    from designs import muldiv

    found = devices(muldiv_lines)
    for junction in muldiv.design(UNITS).junctions:
        nets = [junction.collector, junction.base, junction.emitter, "VSS"]
        units = [d for d in found if d[1:5] == nets and d[5:] == ["npn13G2", "Nx=1"]]
        assert len(units) == UNITS, junction.name
    side = 2 * math.isqrt(UNITS) + 2
    dummies = [d for d in found if d[0].startswith("XD") and d[5:] == ["npn13G2", "Nx=1"]]
    assert len(dummies) == 4 * side - 4 == side * side - 4 * UNITS
    assert all(d[1:5] == ["VSS"] * 4 for d in dummies)


def test_muldiv_only_kit_devices(muldiv_lines):
    body = muldiv_lines[1:-1]
    assert all(line.startswith("X") for line in body)
    for device in devices(body):
        assert any(word in KIT_MODELS for word in device), device[0]
    assert not any(re.search(r"\bm\s*=", line, re.IGNORECASE) for line in muldiv_lines)
    names = [d[0] for d in devices(body)]
    assert len(names) == len(set(names))


def test_muldiv_every_collector_has_an_nmos_cascode(muldiv_lines):
    from designs import muldiv

    found = devices(muldiv_lines)
    drains = {}
    for junction in muldiv.design(16).junctions:
        cascodes = [d for d in found if d[5] == "sg13_hv_nmos" and d[3] == junction.collector]
        assert cascodes, junction.name
        assert len({d[1] for d in cascodes}) == 1
        drains[junction.name] = cascodes[0][1]
    assert drains == {"Q1": "K", "Q2": "Y", "Q3": "Z", "Q4": "U"}


def test_muldiv_mirrors_feed_the_loop_nodes(muldiv_lines):
    mirrors = [d for d in devices(muldiv_lines) if d[-1] == "mirror_p_1to1"]
    assert sorted(d[2:4] for d in mirrors) == [["IU", "U"], ["IX", "K"], ["IY", "Y"], ["Z", "IZ"]]
    assert all(d[1] == "VDD" and d[4] == "VC" for d in mirrors)


def test_muldiv_high_impedance_nodes_are_compensated(muldiv_lines):
    found = devices(muldiv_lines)
    caps = [d for d in found if d[3] == "cap_cmim"]
    assert sorted({d[1] for d in caps}) == ["KZ", "UZ", "YZ"]
    assert all(d[2] == "VSS" for d in caps)
    resistors = sorted(tuple(d[1:3]) for d in found if d[4] == "rhigh" and d[2].endswith("Z"))
    assert resistors == [("K", "KZ"), ("U", "UZ"), ("Y", "YZ")]


def test_muldiv_followers_and_sinks(muldiv_lines):
    found = devices(muldiv_lines)
    nmos = [d[1:5] for d in found if d[5] == "sg13_hv_nmos"]
    # each loop node drives its own follower, against a fixed sink
    assert ["VDD", "K", "A", "VSS"] in nmos
    assert ["VDD", "Y", "B", "VSS"] in nmos
    assert ["VDD", "U", "C", "VSS"] in nmos
    for node in ("A", "B", "C"):
        assert [node, "NBIAS", "VSS", "VSS"] in nmos


# the LVS view that the kit's KLayout deck compares

def test_lvs_view_of_the_array_has_one_q_line_a_unit():
    lines = netlist.lvs_lines(netlist.cell_lines("hbt_array_16"))
    units = [line.split() for line in lines if line.startswith("Q")]
    assert len(units) == 64                                   # the 36 dummies are left out
    assert units[0][1:] == ["C1", "B1", "E1", "VSS", "npn13G2", "we=0.07u", "le=0.9u", "Nx=1"]
    assert not any(line.startswith("X") for line in lines)


def test_lvs_view_writes_one_m_line_a_finger():
    lines = netlist.lvs_lines([".subckt c D G S B",
                               "XM1 D G S B sg13_hv_pmos w=60u l=6.4u ng=2",
                               "XD B B B B sg13_hv_pmos w=60u l=6.4u ng=2", ".ends"])
    assert lines == [".subckt c D G S B",
                     "MM1_1 D G S B sg13_hv_pmos W=30u L=6.4u",
                     "MM1_2 D G S B sg13_hv_pmos W=30u L=6.4u", ".ends"]


def test_lvs_view_of_muldiv_keeps_the_mirror_calls_and_every_kind():
    lines = netlist.lvs_lines(netlist.cell_lines("muldiv"))
    assert sum(line.startswith("XM") and line.endswith("mirror_p_1to1") for line in lines) == 4
    assert "RRZK_1 K KZ VSS rhigh w=2u l=1.3u" in lines
    assert "CCK1_1 KZ VSS cap_cmim w=73u l=73u" in lines
    assert "QQR_1 RD RD VSS VSS npn13G2 we=0.07u le=0.9u Nx=1" in lines
    # the mirror cell's dummies are left out too
    assert not any(line.split()[1:5] == ["VDD"] * 4 for line in lines if line.startswith("M"))


@pytest.mark.parametrize("line", ["XR1 A B VSS rppd w=1u l=2u",           # a kit resistor with no LVS form here
                                  "XM1 D G S B sg13_hv_nmos w=2u l=1u ng=0",
                                  "XM1 D G S B sg13_hv_nmos w=2u l=1u ng=two",
                                  "XQ1 C B E VSS npn13G2 Nx=1.5",
                                  "XQ1 npn13G2"])
def test_lvs_view_of_a_bad_line_fails(line):
    with pytest.raises(ValueError):
        netlist.lvs_lines([".subckt c A B", line, ".ends"])


def test_loop_nets_of_the_array_are_its_ports():
    design, nets = netlist.loop_nets("hbt_array_16")
    assert nets == {"Q1": ("C1", "B1", "E1"), "Q2": ("C2", "B2", "E2"),
                    "Q3": ("C3", "B3", "E3"), "Q4": ("C4", "B4", "E4")}
    assert [junction.units for junction in design.junctions] == [16] * 4


def test_loop_nets_of_muldiv_and_its_replica():
    _, nets = netlist.loop_nets("muldiv")
    assert nets["Q2"] == ("YC", "B", "A") and nets["Q4"] == ("UC", "C", "VSS")
    assert netlist.outside_hbts("muldiv") == {("RD", "RD", "VSS"): 1}
    assert netlist.outside_hbts("hbt_array_16") == {}


def test_a_cell_without_a_loop_has_no_loop_nets():
    with pytest.raises(ValueError):
        netlist.loop_nets("mirror_p_1to1")


# the gradient test's reference

def test_row_major_muldiv_holds_the_same_devices_in_another_order():
    compiled = netlist.cell_lines("muldiv")
    row_major = netlist.cell_lines("muldiv_row_major")
    assert row_major[0] == ".subckt muldiv_row_major VDD VSS IX IY IU IZ"
    assert sorted(row_major[1:]) == sorted(compiled[1:])
    assert row_major[1:] != compiled[1:]


def test_row_major_muldiv_fills_the_array_junction_by_junction():
    lines = netlist.cell_lines("muldiv_row_major")
    units = [line.split()[0][1:3] for line in lines if re.match(r"XQ[1-4]_", line)]
    assert units == ["Q1"] * UNITS + ["Q2"] * UNITS + ["Q3"] * UNITS + ["Q4"] * UNITS
    _, nets = netlist.loop_nets("muldiv_row_major")
    assert nets == netlist.loop_nets("muldiv")[1]
    assert netlist.outside_hbts("muldiv_row_major") == {("RD", "RD", "VSS"): 1}


def test_a_muldiv_of_no_known_placement_fails():
    with pytest.raises(ValueError, match="no placement"):
        netlist.cell_lines("muldiv_spiral")
