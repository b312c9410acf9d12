import pytest

from designs import muldiv as loop
from turlix.layout import hbt_array


def test_each_base_strap_stands_outside_its_emitter_strap():
    # Q1's base is on A with Q2's emitter, Q4's base on C with Q3's emitter
    assert hbt_array.strap_order(loop.design(16)) == [
        "B2", "B3", "VSS", "E1", "E4", "E2", "B1", "E3", "B4", "C1", "C2", "C3", "C4"]


def test_every_track_has_one_strap():
    design = loop.design(784)
    assert sorted(hbt_array.strap_order(design)) == sorted(hbt_array.track_nets(len(design.junctions)))


@pytest.mark.parametrize("net, length, width", [
    ("E1", 70.0, 2.0),          # hbt_array_16
    ("E3", 200.0, 2.0),
    ("E3", 200.5, 2.01),        # just past the least width
    ("E2", 412.36, 4.13),       # 58 rows
    ("E4", 440.76, 4.41),       # 62 rows
    ("B1", 440.76, 0.4),
    ("C3", 440.76, 0.4),
    ("VSS", 440.76, 0.4),
])
def test_emitter_straps_keep_to_their_squares(net, length, width):
    assert hbt_array.strap_width(net, length) == pytest.approx(width)
