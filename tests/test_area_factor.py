import fractions
import importlib.util
import os
import pathlib
import re
import subprocess

import pytest

from turlix import netlist
from turlix.rules import area_factor, kit_lvs

ROOT = pathlib.Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases/area_factor"
KLAYOUT_PATH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


def judged(case, cell="hbt_array_16"):
    design, nets = netlist.loop_nets(cell)
    devices = area_factor.read_extracted(CASES / f"{case}.cir")
    return area_factor.judge(design, nets, devices, netlist.outside_hbts(cell))


def test_cases_are_what_their_script_writes():
    spec = importlib.util.spec_from_file_location("write_cases", CASES / "write_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    for name, (_, text) in module.CASES.items():
        assert (CASES / f"{name}.cir").read_text() == text, name


def test_sixteen_units_a_junction_give_one():
    result = judged("array")
    assert result.passed
    assert result.units == {"Q1": 16, "Q2": 16, "Q3": 16, "Q4": 16}
    assert result.factors == {"muldiv": 1}


def test_merged_devices_count_m_times_nx():
    result = judged("merged")
    assert result.passed and result.units == {"Q1": 16, "Q2": 16, "Q3": 16, "Q4": 16}


# one unit past the limit on either side of the loop: the factor is the clockwise
# product over the counter-clockwise one, so the two orders give inverse fractions
@pytest.mark.parametrize("case, factor", [("nx2_clockwise", fractions.Fraction(17, 16)),
                                          ("nx2_counter", fractions.Fraction(16, 17)),
                                          ("missing_unit", fractions.Fraction(16, 15))])
def test_one_unit_off_fails_with_its_exact_factor(case, factor):
    result = judged(case)
    assert not result.passed
    assert result.factors["muldiv"] == factor
    assert any(f"lambda = {factor}" in error for error in result.errors)


def test_a_junction_with_no_device_fails():
    result = judged("no_junction")
    assert not result.passed
    assert "junction Q2 has no device" in result.errors


def test_a_device_whose_emitter_is_not_the_unit_fails():
    result = judged("long_emitter")
    assert not result.passed
    assert any("emitter 0.07 x 1.8 um is not the unit's" in error for error in result.errors)


def test_a_device_on_no_junction_fails():
    result = judged("unknown_net")
    assert not result.passed
    assert any("belongs to no junction" in error for error in result.errors)


def test_the_replica_outside_the_loop_is_listed_and_must_be_there():
    result = judged("muldiv", "muldiv")
    assert result.passed and result.replicas == {("RD", "RD", "VSS"): 1}
    assert not judged("muldiv_no_replica", "muldiv").passed


@pytest.mark.parametrize("case", ["garbled", "not_flat", "no_such_case"])
def test_a_garbled_or_missing_extraction_fails(case):
    with pytest.raises(area_factor.ExtractionError):
        area_factor.read_extracted(CASES / f"{case}.cir")
    assert area_factor.main(["hbt_array_16", str(CASES / f"{case}.cir")]) == 1


def test_exit_status_of_the_command():
    assert area_factor.main(["hbt_array_16", str(CASES / "array.cir")]) == 0
    assert area_factor.main(["hbt_array_16", str(CASES / "nx2_clockwise.cir")]) == 1
    assert area_factor.main(["mirror_p_1to1", str(CASES / "array.cir")]) == 1


def test_hbt_array_16_against_a_count_by_reading_its_extraction(tmp_path):
    # the rule's count is compared with a plain count of the extracted netlist's lines:
    # 64 devices of one unit emitter (Nx=1, m=1), 16 on each junction's C, B and E ports
    out = tmp_path / "hbt_array_16.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(tmp_path))
    drawn = subprocess.run(["klayout", "-zz", "-r", "turlix/layout/build.py", "-rd", "cell=hbt_array_16",
                            "-rd", f"out={out}"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert drawn.returncode == 0, drawn.stdout + drawn.stderr
    view = tmp_path / "hbt_array_16.cdl"
    view.write_text("\n".join(netlist.lvs_lines(netlist.cell_lines("hbt_array_16"))) + "\n")
    matched, _ = kit_lvs.run("hbt_array_16", out, view, tmp_path / "run")
    assert matched
    extracted = kit_lvs.outputs(out, tmp_path / "run")[0]

    text = extracted.read_text()
    by_reading = {f"Q{index}": len(re.findall(rf"^Q\S+ C{index} B{index} E{index} VSS npn13G2 "
                                              rf"we=70n le=900n Nx=1 m=1$", text, re.MULTILINE))
                  for index in range(1, 5)}
    assert by_reading == {"Q1": 16, "Q2": 16, "Q3": 16, "Q4": 16}
    assert len(re.findall(r"^Q", text, re.MULTILINE)) == 64

    design, nets = netlist.loop_nets("hbt_array_16")
    result = area_factor.judge(design, nets, area_factor.read_extracted(extracted))
    assert result.units == by_reading
    assert result.factors == {"muldiv": 1}
