import collections

import klayout.db as db
import pytest

from designs import muldiv as loop
from turlix import placement
from turlix.layout import muldiv
from turlix.sizing.mirror import cell_plan, mirror_rows
from turlix.sizing.muldiv import SIGNAL_MIRRORS, UNITS, muldiv_groups

from test_mirror_layout import build, region

PCELL_OF_MODEL = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV", "npn13G2": "npn13G2",
                  "rhigh": "rhigh", "cap_cmim": "cmim"}


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    run, out = build(tmp_path_factory.mktemp("muldiv"), "muldiv")
    assert run.returncode == 0, run.stdout + run.stderr
    return out


@pytest.fixture(scope="module")
def drawn(built):
    layout = db.Layout()
    layout.read(str(built))
    return layout, layout.cell("muldiv")


def floorplan(built):
    """Each group's placed box from the table that the build writes beside the GDS."""
    boxes = {}
    for line in built.with_suffix(".floorplan.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 6 and cells[0].isdigit():
            x, y, width, height = (float(value) for value in cells[2:])
            boxes[cells[1]] = db.DBox(x, y, x + width, y + height)
    return boxes


def labels(layout, top, spec):
    return [(shape.text_string, shape.text.x * layout.dbu) for shape in top.shapes(layout.layer(*spec)).each()
            if shape.is_text()]


def test_only_kit_pcells_below_the_top(drawn):
    layout, top = drawn
    assert [cell.name for cell in layout.top_cells()] == ["muldiv"]
    for index in top.each_child_cell():
        child = layout.cell(index)
        assert child.is_proxy(), child.name
        assert child.child_instances() == 0


def test_one_pcell_a_device_of_the_schematic(drawn):
    layout, top = drawn
    counts = collections.Counter()
    for instance in top.each_inst():
        counts[instance.cell.basic_name()] += 1

    expected = collections.Counter()
    expected["npn13G2"] += len(placement.common_centroid(loop.design(UNITS)).sites)
    mirror = sum(len(row) for row in mirror_rows(cell_plan("mirror_p_1to1")))
    expected["pmosHV"] += mirror * len(SIGNAL_MIRRORS)
    for group in muldiv_groups():
        expected[PCELL_OF_MODEL[group.model]] += group.count
    assert counts == expected


def test_ports_are_pins_on_metal5(drawn):
    # Magic reads ports on the pin purpose, the kit's KLayout deck names on the text purpose
    layout, top = drawn
    for purpose in (2, 25):
        names = [name for name, _ in labels(layout, top, (67, purpose))]
        assert sorted(names) == sorted(muldiv.PORTS)


def test_probed_nets_are_labelled_on_metal4(drawn):
    layout, top = drawn
    names = {name for name, _ in labels(layout, top, (50, 25))}
    assert set(muldiv.PROBED) <= names
    assert not {name for name, _ in labels(layout, top, (50, 2))}
    assert not {name for name, _ in labels(layout, top, (50, 0))}


def test_each_group_has_its_own_closed_ring(drawn):
    layout, top = drawn
    taps = region(layout, top, (1, 0)).merged()
    rings = [polygon for polygon in taps.each() if polygon.holes() > 0]
    drawn_groups = sum(group.model != "cap_cmim" for group in muldiv_groups())   # a MIM has no ring
    assert len(rings) == 1 + len(SIGNAL_MIRRORS) + drawn_groups


def test_array_feeds_are_symmetric_about_its_centre(drawn):
    # drops are the narrow Metal5 boxes below the array near its centre; a net's
    # drops pair up about the centre, and only the star's sits on it
    layout, top = drawn
    windows = [polygon.bbox().to_dtype(layout.dbu).center() for polygon in region(layout, top, (33, 0), flat=True).each()]
    array = [p for p in windows if sum(1 for q in windows if p.distance(q) < 10) > 1]
    assert len(array) == len(placement.common_centroid(loop.design(UNITS)).sites)
    centre = (min(p.x for p in array) + max(p.x for p in array)) / 2
    bottom = min(p.y for p in array)
    drops = []
    for polygon in region(layout, top, (67, 0)).merged().each():
        box = polygon.bbox().to_dtype(layout.dbu)
        if box.top < bottom and abs(box.center().x - centre) < 20 and box.width() < 1.0:
            drops.append(round(box.center().x - centre, 3))
    assert drops.count(0.0) == 1
    assert sorted(drops) == sorted(-offset for offset in drops)
    assert len(drops) > 1


def test_array_stands_alone_left_of_the_pins(built, drawn):
    layout, top = drawn
    boxes = floorplan(built)
    array = boxes.pop("array")
    others = min(box.left for box in boxes.values())
    pins = [shape.dbbox().center().x for shape in top.shapes(layout.layer(67, 2)).each() if not shape.is_text()]
    assert len(pins) == len(muldiv.PORTS)
    assert all(array.right < x < others for x in pins)
    assert all(not box.overlaps(other) for name, box in boxes.items() for other_name, other in boxes.items()
               if name != other_name)


def test_right_column_sits_above_the_array_channel(built):
    # no two channels of different columns may share a height
    boxes = floorplan(built)
    array = boxes.pop("array")
    assert min(box.bottom for box in boxes.values()) > array.bottom
