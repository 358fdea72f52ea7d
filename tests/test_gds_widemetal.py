# ----------------------------------------------------------------------------
# test_gds_widemetal.py   spacing beside wide metal lines
# ----------------------------------------------------------------------------

import pathlib
import subprocess
import sys

import pytest

from pocogap.gdscheck import widemetal
from pocogap.gdscheck.gds import GdsCheckError, read_cell, write_gds

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gds"


def gds(name, tmp_path):
    """GDS file and top cell of a committed test layout."""
    path = tmp_path / f"{name}.gds"
    cell = write_gds(CASES / f"widemetal_{name}.txt", path)
    return path, cell


def check(name, tmp_path):
    path, cell = gds(name, tmp_path)
    text, passed = widemetal.run(path, cell)
    return widemetal.results(*read_cell(path, cell)), text, passed


# ============================================================================
# Limits
# ============================================================================

# case, rule, layer, smallest spacing (um) or None where nothing is measured, passed
LIMITS = [
    ("m1_fail",         "M1.e",    "Metal1",    0.215, False),
    ("m1_pass",         "M1.e",    "Metal1",    0.220, True),
    ("m1_narrow",       "M1.e",    "Metal1",    None,  True),
    ("m1_run_short",    "M1.e",    "Metal1",    None,  True),
    ("m1_run_long",     "M1.e",    "Metal1",    0.215, False),
    ("m2_fail",         "Mn.e",    "Metal2",    0.235, False),
    ("m2_pass",         "Mn.e",    "Metal2",    0.240, True),
    ("m2_narrow",       "Mn.e",    "Metal2",    None,  True),
    ("m2_run_short",    "Mn.e",    "Metal2",    None,  True),
    ("m2_run_long",     "Mn.e",    "Metal2",    0.235, False),
    ("m4_fail",         "Mn.e",    "Metal4",    0.235, False),
    ("m4_pass",         "Mn.e",    "Metal4",    0.240, True),
    ("m4_narrow",       "Mn.e",    "Metal4",    None,  True),
    ("m1_10um_fail",    "M1/Mn.f", "Metal1",    0.595, False),
    ("m1_10um_pass",    "M1/Mn.f", "Metal1",    0.600, True),
    ("m1_10um_narrow",  "M1/Mn.f", "Metal1",    None,  True),
    ("m1_10um_short",   "M1/Mn.f", "Metal1",    None,  True),
    ("m3_10um_fail",    "M1/Mn.f", "Metal3",    0.595, False),
    ("tm2_fail",        "TM2.bR",  "TopMetal2", 4.995, False),
    ("tm2_pass",        "TM2.bR",  "TopMetal2", 5.000, True),
    ("tm2_narrow",      "TM2.bR",  "TopMetal2", None,  True),
    ("tm2_short",       "TM2.bR",  "TopMetal2", None,  True),
    ("tm2_inductor",    "TM2.bR",  "TopMetal2", None,  True),
]


@pytest.mark.parametrize("case, rule, layer, spacing, passed", LIMITS,
                         ids=[row[0] for row in LIMITS])
def test_limit(case, rule, layer, spacing, passed, tmp_path):
    found, text, result = check(case, tmp_path)
    assert result is passed, text
    if spacing is None:
        assert isinstance(found[rule, layer], str), text
    else:
        assert found[rule, layer][0] == pytest.approx(spacing, abs=1e-6), text
        assert f"{spacing:.3f} um at" in text


def test_narrow_line_is_named(tmp_path):
    _, text, _ = check("m1_narrow", tmp_path)
    assert "no line wider than 0.3 um" in text


def test_short_run_finds_no_neighbour(tmp_path):
    _, text, _ = check("m1_run_short", tmp_path)
    assert "no neighbour within 2.22 um over a run above 1 um" in text


def test_absent_layers_are_no_violation(tmp_path):
    found, text, passed = check("m1_pass", tmp_path)
    assert passed
    assert found["TM2.bR", "TopMetal2"] is None
    assert found["Mn.e", "Metal5"] is None
    assert "TopMetal2    5.00    5.00   50.0  absent" in text


def test_same_polygon_notch_is_measured(tmp_path):
    # The edges of the wide part are not shielded by the layer's own edges,
    # so a notch between two wide arms of one polygon is a spacing as well.
    found, text, passed = check("m1_notch", tmp_path)
    assert not passed, text
    spacing, location, below = found["M1.e", "Metal1"]
    assert spacing == pytest.approx(0.210, abs=1e-6)


@pytest.mark.parametrize("case, passes", [("m2_two_wide_fail", False),
                                          ("m2_two_wide_pass", True)])
def test_two_wide_lines_facing_each_other(case, passes, tmp_path):
    # A shielded separation of the layer against its own wide part finds
    # nothing here, since each wide edge lies on a metal edge of its own.
    found, text, passed = check(case, tmp_path)
    spacing, location, below = found["Mn.e", "Metal2"]
    assert spacing == pytest.approx(0.235 if not passes else 0.240, abs=1e-6)
    assert passed == passes, text


# ============================================================================
# Worst of several
# ============================================================================

@pytest.mark.parametrize("case, x", [("m1_two_small_first", 0.5), ("m1_two_small_last", 10.5)])
def test_smallest_of_two(case, x, tmp_path):
    found, text, passed = check(case, tmp_path)
    spacing, location, below = found["M1.e", "Metal1"]
    assert not passed
    assert spacing == pytest.approx(0.200, abs=1e-6)
    assert location == pytest.approx((x, 1.0), abs=1e-6)
    assert below == 2
    assert f"0.200 um at ({x:.3f}, 1.000) um" in text


def test_worked_layout(tmp_path):
    # Metal2 line 0.6 x 4 um at the origin, so wider than 0.39 um.
    # Neighbour in a subcell placed at (0.83, 2.5), 0.2 x 2 um:
    #   space 0.83 - 0.60 = 0.23 um, run 4.0 - 2.5 = 1.5 um, counted
    #   edge pair (0.60, 2.5)-(0.83, 4.0), centre (0.715, 3.25)
    # Neighbour at (-0.45, -0.5)-(-0.22, 0.9):
    #   space 0 - (-0.22) = 0.22 um, run 0.9 - 0 = 0.9 um, not counted
    # Smallest Mn.e spacing 0.230 um at (0.715, 3.250), one below 0.24 um.
    found, text, passed = check("worked", tmp_path)
    spacing, (x, y), below = found["Mn.e", "Metal2"]
    assert abs(spacing - 0.230) <= 0.005
    assert abs(x - 0.715) <= 0.005 and abs(y - 3.250) <= 0.005
    assert below == 1
    assert not passed
    assert found["M1.e", "Metal1"] is None
    assert found["M1/Mn.f", "Metal2"] == "no line wider than 10 um"


# ============================================================================
# Unusable input
# ============================================================================

def test_missing_gds(tmp_path):
    with pytest.raises(GdsCheckError, match="no such layout"):
        widemetal.run(tmp_path / "missing.gds", "widemetal_m1_pass")


def test_missing_cell(tmp_path):
    path, _ = gds("m1_pass", tmp_path)
    with pytest.raises(GdsCheckError, match="no cell nokit"):
        widemetal.run(path, "nokit")


def test_garbled_gds(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"not a layout" * 20)
    with pytest.raises(GdsCheckError, match="unreadable layout"):
        widemetal.run(path, "widemetal_m1_pass")


def test_no_metal(tmp_path):
    path, cell = gds("no_metal", tmp_path)
    with pytest.raises(GdsCheckError, match="contains no metal"):
        widemetal.run(path, cell)


def test_command_fails_on_violation(tmp_path):
    path, cell = gds("m1_fail", tmp_path)
    done = subprocess.run([sys.executable, "-m", "pocogap", "gds-check", "wide_metal",
                           "--gds", str(path), "--cell", cell],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode != 0
    assert "0.215 um at (0.412, 0.502) um  FAIL" in done.stdout
