import pytest

from turlix.rules import kit_lvs

MATCH_LOG = "INFO | | Outcome | Comparison mode: PASS (netlists match).    |\n"
MISMATCH_LOG = "INFO | | Outcome | Comparison mode: FAIL (netlists do not match). |\n"


def test_verdict_reads_the_match_and_the_mismatch_lines():
    assert kit_lvs.verdict("start\n" + MATCH_LOG) is True
    assert kit_lvs.verdict("start\n" + MISMATCH_LOG) is False


@pytest.mark.parametrize("text", ["", "NET_ONLY mode: extracted netlist generated\n", MATCH_LOG + MISMATCH_LOG])
def test_a_log_without_one_verdict_fails(text):
    with pytest.raises(kit_lvs.KitLvsError):
        kit_lvs.verdict(text)


def test_every_case_layout_matches_its_view(centroid_cases):
    for name, (_, _, run_dir, matched) in centroid_cases.items():
        assert matched, name
        extracted, database = kit_lvs.outputs(f"{name}.gds", run_dir)
        assert extracted.is_file() and database.is_file()


def test_a_unit_on_a_wrong_net_is_a_mismatch(centroid_cases, tmp_path):
    layout, view, _, _ = centroid_cases["common"]
    lines = view.read_text().splitlines()
    index = next(i for i, line in enumerate(lines) if line.startswith("QQ1_1 "))
    lines[index] = lines[index].replace(" E1 ", " E2 ")
    wrong = tmp_path / "wrong.cdl"
    wrong.write_text("\n".join(lines) + "\n")
    matched, _ = kit_lvs.run("hbt_array_4", layout, wrong, tmp_path / "run")
    assert matched is False
    assert kit_lvs.main(["hbt_array_4", "--layout", str(layout), "--netlist", str(wrong),
                         "--run-dir", str(tmp_path / "run2")]) == 1


def test_a_missing_layout_fails(tmp_path, centroid_cases):
    _, view, _, _ = centroid_cases["common"]
    with pytest.raises(kit_lvs.KitLvsError):
        kit_lvs.run("hbt_array_4", tmp_path / "none.gds", view, tmp_path / "run")
    assert kit_lvs.main(["hbt_array_4", "--layout", str(tmp_path / "none.gds"), "--netlist", str(view),
                         "--run-dir", str(tmp_path / "run")]) == 1


def test_a_garbled_view_does_not_match(tmp_path, centroid_cases):
    layout, _, _, _ = centroid_cases["common"]
    garbled = tmp_path / "garbled.cdl"
    garbled.write_text(".subckt hbt_array_4 C1 B1\nQQ1_1 C1 B1 npn13G2 we=\n+ +\n")
    try:
        matched, _ = kit_lvs.run("hbt_array_4", layout, garbled, tmp_path / "run")
    except kit_lvs.KitLvsError:
        return
    assert matched is False
