import concurrent.futures
import os
import pathlib
import subprocess

import pytest

from turlix.rules import kit_lvs

ROOT = pathlib.Path(__file__).resolve().parents[1]
KLAYOUT_PATH = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
CENTROID_CASES = ("common", "row_major", "moved_q1", "moved_q3", "swap_q1_q2")


@pytest.fixture(scope="session")
def centroid_cases(tmp_path_factory):
    """The centroid cases drawn by tests/cases/centroid/write_cases.py, each run through
    the kit's LVS deck once: case name to (layout, LVS view, run folder, matched)."""
    folder = tmp_path_factory.mktemp("centroid_cases")
    env = dict(os.environ, KLAYOUT_PATH=str(KLAYOUT_PATH), TMPDIR=str(folder))
    written = subprocess.run(["klayout", "-zz", "-r", "tests/cases/centroid/write_cases.py", "-rd", f"out={folder}"],
                             cwd=ROOT, env=env, capture_output=True, text=True)
    assert written.returncode == 0, written.stdout + written.stderr

    def deck(name):
        layout, view = folder / f"{name}.gds", folder / f"{name}.cdl"
        matched, _ = kit_lvs.run("hbt_array_4", layout, view, folder / f"run_{name}")
        return name, (layout, view, folder / f"run_{name}", matched)

    with concurrent.futures.ThreadPoolExecutor(len(CENTROID_CASES)) as pool:
        return dict(pool.map(deck, CENTROID_CASES))
