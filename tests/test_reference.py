import pathlib

import pytest

from designs import muldiv
from turlix import reference
from turlix.bench.wrdata import read_table
from turlix.rules import area_factor

CASES = pathlib.Path(__file__).resolve().parent / "cases/area_factor"

LOOP = muldiv.design(16).loops[0]
EVEN = {"Q1": 16, "Q2": 16, "Q3": 16, "Q4": 16}


def transfer_text(error=lambda ix, iy: 0.0, drop=None, iu=10e-6):
    """A transfer.dat of the 5 x 5 grid whose Iz is Ix*Iy/Iu plus error(Ix, Iy)."""
    rows = [" i(vmx) i(vmy) i(vmu) i(vz)"]
    for ix in reference.GRID:
        for iy in reference.GRID:
            if (ix, iy) == drop:
                continue
            rows.append(f" {ix:.12e} {iy:.12e} {iu:.12e} {ix * iy / 10e-6 + error(ix, iy):.12e}")
    return "\n".join(rows) + "\n"


# by hand: 5 uA times 2 uA over 10 uA is 1 uA; one Q1 unit with two emitters makes
# lambda 17/16, so 16/17 uA, and one Q3 unit with two makes it 16/17, so 17/16 uA
@pytest.mark.parametrize("case, expected", [("array", 1e-6), ("nx2_clockwise", 16 / 17 * 1e-6),
                                            ("nx2_counter", 17 / 16 * 1e-6)])
def test_one_grid_point_by_hand(case, expected):
    design, areas = reference.extracted_areas("hbt_array_16", CASES / f"{case}.cir")
    assert reference.muldiv_iz(design, areas, 5e-6, 2e-6, 10e-6) == pytest.approx(expected, rel=1e-12)


def test_lambda_of_the_extraction():
    design, areas = reference.extracted_areas("hbt_array_16", CASES / "nx2_clockwise.cir")
    assert reference.loop_factor(design.loops[0], areas) == pytest.approx(17 / 16, rel=1e-12)


def test_any_junction_can_be_the_output():
    currents = {"Q1": 20e-6, "Q2": 10e-6, "Q3": 20e-6, "Q4": 10e-6}
    for output in currents:
        given = {name: value for name, value in currents.items() if name != output}
        assert reference.output_current(LOOP, given, EVEN, output) == pytest.approx(currents[output], rel=1e-12)


# doubling the output junction's area doubles its current
def test_output_follows_its_own_area():
    areas = dict(EVEN, Q3=32)
    assert reference.output_current(LOOP, {"Q1": 2e-6, "Q2": 5e-6, "Q4": 10e-6}, areas, "Q3") == pytest.approx(2e-6)


@pytest.mark.parametrize("currents, areas, output", [
    ({"Q1": 1e-6, "Q2": 1e-6}, EVEN, "Q3"),                        # Q4 missing
    ({"Q1": 1e-6, "Q2": 0.0, "Q4": 1e-6}, EVEN, "Q3"),             # a dead junction
    ({"Q1": 1e-6, "Q2": 1e-6, "Q4": 1e-6}, dict(EVEN, Q2=0), "Q3"),
    ({"Q1": 1e-6, "Q2": 1e-6, "Q4": 1e-6}, EVEN, "Q9"),
])
def test_an_unsolvable_loop_fails(currents, areas, output):
    with pytest.raises(reference.ReferenceError):
        reference.output_current(LOOP, currents, areas, output)


def test_an_extraction_off_the_loop_fails():
    with pytest.raises(reference.ReferenceError):
        reference.extracted_areas("hbt_array_16", CASES / "unknown_net.cir")


@pytest.mark.parametrize("case", ["garbled", "no_such_case"])
def test_a_garbled_or_missing_extraction_fails(case):
    with pytest.raises(area_factor.ExtractionError):
        reference.extracted_areas("hbt_array_16", CASES / f"{case}.cir")
    assert reference.main(["hbt_array_16", str(CASES / f"{case}.cir")]) == 1


def test_residual_is_signed_against_the_reference(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text(transfer_text(lambda ix, iy: 0.4e-6 if (ix, iy) == (20e-6, 20e-6) else -0.1e-6))
    design, areas = reference.extracted_areas("hbt_array_16", CASES / "array.cir")
    found = reference.residuals(design, areas, read_table(path))
    assert found[(20e-6, 20e-6)] == pytest.approx((40.4e-6, 40e-6, 1.0))
    assert found[(1e-6, 1e-6)][2] == pytest.approx(-0.25)


# the worst line picks the largest magnitude, whichever sign it has
@pytest.mark.parametrize("sign", [1, -1])
def test_worst_residual_in_both_orders(tmp_path, sign):
    path = tmp_path / "transfer.dat"
    path.write_text(transfer_text(lambda ix, iy: sign * (0.8e-6 if (ix, iy) == (1e-6, 20e-6) else 0.2e-6)))
    assert reference.main(["hbt_array_16", str(CASES / "array.cir"), "--transfer", f"tt={path}"]) == 0
    design, areas = reference.extracted_areas("hbt_array_16", CASES / "array.cir")
    runs = {"tt": reference.residuals(design, areas, read_table(path))}
    worst = reference.residual_table(runs).splitlines()[-2].split()
    assert worst == ["worst", "2.0000"]


@pytest.mark.parametrize("text", [
    transfer_text(drop=(5e-6, 5e-6)),
    transfer_text(iu=9e-6),
    transfer_text().replace(" 5.000000000000e-06 ", " 3.000000000000e-06 ", 1),
    transfer_text().replace("i(vz)", "i(vq)"),
    transfer_text() + " 2e-05 2e-05 1e-05 4e-05\n",
])
def test_a_transfer_run_off_the_grid_fails(tmp_path, text):
    path = tmp_path / "transfer.dat"
    path.write_text(text)
    assert reference.main(["hbt_array_16", str(CASES / "array.cir"), "--transfer", f"tt={path}"]) == 1


def test_a_missing_transfer_run_or_a_bad_argument_fails(tmp_path):
    array = str(CASES / "array.cir")
    assert reference.main(["hbt_array_16", array, "--transfer", f"tt={tmp_path / 'none.dat'}"]) == 1
    assert reference.main(["hbt_array_16", array, "--transfer", "tt"]) == 1


def test_the_table_is_written_as_a_fragment_that_names_its_runs(tmp_path):
    path = tmp_path / "transfer.dat"
    path.write_text(transfer_text())
    out = tmp_path / "table.rst"
    assert reference.main(["hbt_array_16", str(CASES / "array.cir"), "--transfer", f"tt={path}", "-o", str(out)]) == 0
    first, blank, *table = out.read_text().splitlines()
    assert first.startswith(".. ") and f"tt={path}" in first and blank == ""
    assert len(table) == 25 + 5 and table[1].endswith("tt (% FS)")
