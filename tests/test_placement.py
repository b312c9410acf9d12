import dataclasses

import pytest

from designs import muldiv
from turlix import placement
from turlix.placement import PlacementError

NEIGHBOURS = [(dr, dc) for dr in (-1, 0, 1) for dc in (-1, 0, 1) if (dr, dc) != (0, 0)]
CENTRE = (4.5, 4.5)


@pytest.fixture(params=[placement.common_centroid, placement.row_major])
def plan(request):
    return request.param(muldiv.design(16))


def name_at(plan, row, column):
    junction = plan.site(row, column).junction
    return None if junction is None else plan.junctions[junction]


def test_size_and_counts(plan):
    assert (plan.rows, plan.columns) == (10, 10)
    assert len(plan.sites) == 100
    assert plan.junctions == ("Q1", "Q2", "Q3", "Q4")
    for index in range(4):
        assert len(plan.units(index)) == 16
    assert len(plan.units(None)) == 36


def test_site_lookup(plan):
    for site in plan.sites:
        assert plan.site(site.row, site.column) is site
    assert len({site.name for site in plan.sites}) == 100


def test_dummy_ring(plan):
    for site in plan.sites:
        edge = site.row in (0, 9) or site.column in (0, 9)
        assert (site.junction is None) == edge, site


def test_eight_neighbours(plan):
    for site in plan.sites:
        if site.junction is None:
            continue
        for dr, dc in NEIGHBOURS:
            assert 0 <= site.row + dr < plan.rows and 0 <= site.column + dc < plan.columns, site


def test_common_centroid_per_junction():
    plan = placement.common_centroid(muldiv.design(16))
    for index in range(4):
        assert plan.centroid({index}) == CENTRE


def test_common_centroid_clockwise_against_counter_clockwise():
    plan = placement.common_centroid(muldiv.design(16))
    assert plan.centroid({0, 1}) == plan.centroid({2, 3}) == CENTRE


def test_row_major_is_worse():
    plan = placement.row_major(muldiv.design(16))
    centroids = [plan.centroid({index}) for index in range(4)]
    assert len(set(centroids)) == 4
    assert centroids[0] == (4.5, 1.5)
    assert centroids[3] == (4.5, 7.5)
    assert plan.centroid({0, 1}) != plan.centroid({2, 3})


def test_hand_checked_sites():
    # upper half junction (column + 2 row) mod 4 on the inner 8 x 8, lower half turned by 180 degrees
    common = placement.common_centroid(muldiv.design(16))
    assert name_at(common, 1, 1) == "Q1"
    assert name_at(common, 1, 2) == "Q2"
    assert name_at(common, 2, 1) == "Q3"
    assert name_at(common, 8, 8) == "Q1"
    assert name_at(common, 8, 7) == "Q2"
    assert name_at(common, 5, 1) == "Q2"

    # 16 units fill two inner rows, in junction order
    reference = placement.row_major(muldiv.design(16))
    assert name_at(reference, 1, 1) == "Q1"
    assert name_at(reference, 1, 2) == "Q1"
    assert name_at(reference, 3, 1) == "Q2"
    assert name_at(reference, 8, 8) == "Q4"


@pytest.mark.parametrize("units, side", [(4, 6), (16, 10), (36, 14), (100, 22), (900, 62)])
def test_counts_that_tile(units, side):
    plan = placement.common_centroid(muldiv.design(units))
    assert plan.rows == plan.columns == side
    for index in range(4):
        assert len(plan.units(index)) == units
        assert plan.centroid({index}) == ((side - 1) / 2, (side - 1) / 2)


@pytest.mark.parametrize("units", [1, 9, 10, 15, 17, 25, 625])
@pytest.mark.parametrize("place", [placement.common_centroid, placement.row_major])
def test_counts_that_do_not_tile(place, units):
    with pytest.raises(PlacementError, match="do not fill"):
        place(muldiv.design(units))


@pytest.mark.parametrize("place", [placement.common_centroid, placement.row_major])
def test_unequal_unit_counts(place):
    design = muldiv.design(16)
    uneven = dataclasses.replace(design, junctions=design.junctions[:3] + (
        dataclasses.replace(design.junctions[3], units=17),))
    with pytest.raises(PlacementError, match="equal unit counts"):
        place(uneven)


@pytest.mark.parametrize("place", [placement.common_centroid, placement.row_major])
def test_no_junctions(place):
    design = dataclasses.replace(muldiv.design(16), junctions=())
    with pytest.raises(PlacementError, match="no junctions"):
        place(design)


@pytest.mark.parametrize("junctions", [["Q1"], [4], []])
def test_centroid_of_no_units_fails(junctions):
    plan = placement.common_centroid(muldiv.design(16))
    with pytest.raises(PlacementError, match="no units"):
        plan.centroid(junctions)
