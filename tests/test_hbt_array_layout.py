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


def test_muldiv_shares_one_track_for_each_block_net():
    tracks = hbt_array.shared_tracks(loop.design(16))
    assert tracks.nets == ("B", "A", "star", "C", "VSS", "KC", "YC", "ZC", "UC")
    assert tracks.of_terminal["B1"] == tracks.of_terminal["E2"] == "A"
    assert tracks.of_terminal["B4"] == tracks.of_terminal["E3"] == "C"
    assert tracks.of_terminal["E1"] == tracks.of_terminal["E4"] == "star"
    assert tracks.emitters == {"A", "C", "star"}
    # the loop nodes have the wide spaces on both sides
    position = dict(zip(tracks.nets, tracks.offsets))
    for net, below, above in (("A", "B", "star"), ("C", "star", "VSS")):
        assert position[net] - position[below] == pytest.approx(hbt_array.TRACK + 0.725)
        assert position[above] - position[net] == pytest.approx(hbt_array.TRACK + 0.725)
    assert max(tracks.offsets) - min(tracks.offsets) + hbt_array.TRACK < hbt_array.PITCH_Y

def test_primitive_keeps_a_track_for_each_terminal():
    tracks = hbt_array.own_tracks(loop.design(16))
    assert len(tracks.nets) == 13 and not tracks.trimmed
    assert all(tracks.of_terminal[net] == net for net in tracks.nets)

def test_shared_tracks_that_do_not_fit_a_row_fail(monkeypatch):
    monkeypatch.setattr(hbt_array, "SHARED_ORDER", hbt_array.SHARED_ORDER[:-1] + (("UC", 2.0),))
    with pytest.raises(ValueError, match="do not fit"):
        hbt_array.shared_tracks(loop.design(16))
