import math
import os
import pathlib
import re
import subprocess

import pytest

from turlix.sizing import kit, mirror


def test_plans_meet_their_sigma_goals():
    for kind in ("p", "n"):
        plan = kit.mirror_plan(kind)
        assert plan.sigma_ratio <= kit.GOALS[kind].sigma


def test_tighter_goal_takes_more_gate_area():
    loose = kit.mirror_plan("p", sigma=0.003)
    tight = kit.mirror_plan("p", sigma=0.0015)
    assert tight.mirror.gate_area > 2 * loose.mirror.gate_area


def test_sigma_by_hand():
    # M1 of mirror_p_1to1, written out term by term from the kit's mismatch constants
    device = kit.mirror_plan("p").mirror
    area = device.width * device.length
    vt = 4.5e-3 / math.sqrt(area)
    terms = (device.gm_id * vt) ** 2 + (4.0e-3) ** 2 / area
    terms += ((3e-3 / device.length) ** 2 + (3e-3 / device.instance_width) ** 2) / device.instances
    assert device.sigma_current == pytest.approx(math.sqrt(terms), rel=1e-12)
    assert kit.mirror_plan("p").sigma_ratio == pytest.approx(math.sqrt(2 * terms), rel=1e-12)


def test_overdrive_rises_with_current():
    low = kit.mirror_plan("n", current=5e-6).mirror
    high = kit.Device("n", 20e-6, low.length, low.finger_width, low.fingers_per_instance, low.instances)
    assert high.overdrive > low.overdrive
    assert high.gm_id < low.gm_id


def test_gate_area_and_params():
    device = kit.mirror_plan("p").mirror
    assert device.gate_area == pytest.approx(device.fingers * device.finger_width * device.length)
    params = device.params()
    assert params["ng"] == str(device.fingers_per_instance)
    assert float(params["w"].rstrip("u")) == pytest.approx(device.instance_width)


@pytest.mark.parametrize("kind", ["", "x", "nokit", None])
def test_unknown_kind_fails(kind):
    with pytest.raises(ValueError, match="mirror kind"):
        kit.mirror_plan(kind)


@pytest.mark.parametrize("current", [0, -1e-6, float("nan"), float("inf"), "20u"])
def test_bad_current_fails(current):
    with pytest.raises(ValueError, match="current"):
        kit.mirror_plan("p", current=current)


@pytest.mark.parametrize("sigma", [0, 1, -0.01, "1%"])
def test_bad_sigma_fails(sigma):
    with pytest.raises(ValueError, match="sigma"):
        kit.mirror_plan("p", sigma=sigma)


def test_gm_id_just_past_the_ceiling_fails():
    pmos = kit.KITS["p"]
    ceiling = 1 / (pmos.slope * kit.THERMAL_VOLTAGE)
    assert kit.inversion_for("p", ceiling * 0.999) > 0
    with pytest.raises(ValueError, match="out of reach"):
        kit.inversion_for("p", ceiling * 1.001)


@pytest.mark.parametrize("name", ["mirror_p", "mirror_q_1to1", "mirror_p_1to2", "hbt_array_16", ""])
def test_cell_plan_of_unknown_cell_fails(name):
    with pytest.raises(ValueError, match="no mirror plan"):
        mirror.cell_plan(name)


def test_rows_interleave_and_end_in_dummies():
    plan = mirror.cell_plan("mirror_p_1to1")
    mirror_row, cascode_row = mirror.mirror_rows(plan)
    assert "".join(slot.role for slot in mirror_row) == "DM1M2M2M1M2M1M1M2D"
    assert "".join(slot.role for slot in cascode_row) == "DM3M4M4M3D"
    for row in (mirror_row, cascode_row):
        for dummy in (row[0], row[-1]):
            assert (dummy.drain, dummy.gate, dummy.source) == ("VDD", "VDD", "VDD")


def test_report_lists_both_cells():
    text = mirror.report()
    assert "| mirror_p_1to1 | M1, M2 |" in text
    assert "| mirror_n_1to1 | M3, M4 |" in text


KIT_MODELS = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice"


def simulated_gm_id(tmp_path, device):
    """gm/ID of one instance of the device, diode-connected, from two operating points 1 % apart."""
    current = device.current / device.instances
    params = " ".join(f"{key}={value}" for key, value in device.params().items())
    if device.kind == "p":
        circuit = f"vs s 0 3.3\nx1 d d s s {device.model} {params}\niin d 0 {current}"
    else:
        circuit = f"vs s 0 0\nx1 d d s s {device.model} {params}\niin 0 d {current}"
    deck = f"""* gm/ID of one {device.model} instance
.lib {KIT_MODELS}/models/cornerMOShv.lib mos_tt
.temp 27
{circuit}
.control
op
let v1 = v(d)
alter iin = {current * 1.01}
op
let v2 = v(d)
let gm_id = ln(1.01) / abs(v2 - op1.v1)
echo "gm_id = $&gm_id"
.endc
.end
"""
    (tmp_path / "gm_id.sp").write_text(deck)
    osdi = KIT_MODELS / "osdi"
    (tmp_path / ".spiceinit").write_text(f"osdi '{osdi}/psp103.osdi'\n")
    run = subprocess.run(["ngspice", "-b", "gm_id.sp"], cwd=tmp_path, capture_output=True, text=True)
    found = re.search(r"^gm_id = ([0-9.eE+-]+)", run.stdout, re.MULTILINE)
    assert run.returncode == 0 and found, run.stdout + run.stderr
    return float(found.group(1))


@pytest.mark.parametrize("kind", ["p", "n"])
def test_gm_id_against_the_kit_model(tmp_path, kind):
    # the EKV fit against a second simulation on the kit's model, at the nominal 20 uA
    device = kit.mirror_plan(kind).mirror
    simulated = simulated_gm_id(tmp_path, device)
    assert simulated == pytest.approx(device.gm_id, rel=0.15)
