import os
import pathlib
import subprocess

import klayout.db as db
import pytest

from turlix.sizing.mirror import cell_plan, mirror_rows

ROOT = pathlib.Path(__file__).resolve().parents[1]
KLAYOUT_PATH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"


def build(tmp_path, cell):
    out = tmp_path / f"{cell}.gds"
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH))
    run = subprocess.run(["klayout", "-zz", "-r", "turlix/layout/build.py", "-rd", f"cell={cell}", "-rd", f"out={out}"],
                         cwd=ROOT, env=env, capture_output=True, text=True)
    return run, out


@pytest.fixture(scope="module", params=["mirror_p_1to1", "mirror_n_1to1"])
def drawn(request, tmp_path_factory):
    cell = request.param
    run, out = build(tmp_path_factory.mktemp(cell), cell)
    assert run.returncode == 0, run.stdout + run.stderr
    layout = db.Layout()
    layout.read(str(out))
    return cell, layout, layout.cell(cell)


def region(layout, cell, spec, flat=False):
    index = layout.layer(*spec)
    if flat:
        return db.Region(cell.begin_shapes_rec(index))
    return db.Region(cell.shapes(index))


def test_pins_are_the_ports(drawn):
    # on the pin purpose for Magic and on the text purpose for the kit's KLayout deck
    name, layout, top = drawn
    rail = "VDD" if name.startswith("mirror_p") else "VSS"
    for purpose in (2, 25):
        labels = {shape.text_string for shape in top.shapes(layout.layer(30, purpose)).each() if shape.is_text()}
        assert labels == {rail, "IN", "OUT", "VC"}


def test_one_pcell_a_netlist_device(drawn):
    name, layout, top = drawn
    rows = mirror_rows(cell_plan(name))
    assert top.child_instances() == sum(len(row) for row in rows)


def test_tap_ring_and_strip_are_closed(drawn):
    name, layout, top = drawn
    taps = region(layout, top, (1, 0)).merged()
    assert taps.count() == 1
    polygon = next(iter(taps.each()))
    assert polygon.holes() == 2


def test_every_device_within_20_um_of_a_tap(drawn):
    # the reach of LU.a and LU.b, taken over the whole Activ of each device
    name, layout, top = drawn
    taps = region(layout, top, (1, 0))
    reach = taps.sized(20000)
    devices = region(layout, top, (1, 0), flat=True) - taps
    assert not devices.is_empty()
    assert (devices - reach).is_empty()


def test_thick_oxide_over_every_gate(drawn):
    name, layout, top = drawn
    gates = region(layout, top, (5, 0), flat=True) & region(layout, top, (1, 0), flat=True)
    oxide = region(layout, top, (44, 0), flat=True)
    assert not gates.is_empty()
    assert (gates - oxide).is_empty()


def test_cell_without_a_plan_fails(tmp_path):
    run, out = build(tmp_path, "mirror_q_1to1")
    assert run.returncode != 0
    assert not out.exists()
