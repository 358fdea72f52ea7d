# ----------------------------------------------------------------------------
# test_determinism.py   two builds from source give the same bytes
# ----------------------------------------------------------------------------

import os
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
VIEWS = ("brokaw/design.json", "brokaw/mc_figures.json", "netlist/brokaw_core.spice",
         "netlist/brokaw.spice", "lef/brokaw_core.lef")


def _build(folder):
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(
        ["make", "--no-print-directory", "-C", str(ROOT), "build", f"BUILD={folder}"],
        capture_output=True, text=True, env=environment)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    return {view: (folder / view).read_bytes() for view in VIEWS}


def test_two_builds_are_identical(tmp_path):
    first = _build(tmp_path / "first")
    second = _build(tmp_path / "second")
    for view in VIEWS:
        assert first[view], f"{view} is empty"
        assert first[view] == second[view], f"{view} differs between two builds"
