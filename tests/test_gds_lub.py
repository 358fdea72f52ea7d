# ----------------------------------------------------------------------------
# test_gds_lub.py   LU.b check on small text layouts
# ----------------------------------------------------------------------------

import pathlib
import re
import subprocess
import sys

import pytest

from pocogap.gdscheck import lub
from pocogap.gdscheck.gds import GdsCheckError, write_gds

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gds"
TOLERANCE_UM = 0.005

FARTHEST = re.compile(r"farthest N\+ Activ\s+([-\d.]+) um from a tie, "
                      r"at \(([-\d.]+), ([-\d.]+)\) um")


# ============================================================================
# Helpers
# ============================================================================

def build(case, tmp_path):
    gds_path = tmp_path / f"{case}.gds"
    cell = write_gds(CASES / f"{case}.txt", gds_path)
    return gds_path, cell


def check(case, tmp_path):
    gds_path, cell = build(case, tmp_path)
    return lub.run(gds_path, cell, None)


def figures(text):
    match = FARTHEST.search(text)
    assert match, text
    return tuple(float(value) for value in match.groups())


def assert_farthest(text, distance, x, y):
    measured, at_x, at_y = figures(text)
    assert measured == pytest.approx(distance, abs=TOLERANCE_UM), text
    assert at_x == pytest.approx(x, abs=TOLERANCE_UM), text
    assert at_y == pytest.approx(y, abs=TOLERANCE_UM), text


# ============================================================================
# Limit
# ============================================================================

def test_just_inside_passes(tmp_path):
    # tie corner (0, 0), far N+ corner (11.997, 15.996) = 3.999 x (3, 4) um
    text, passed = check("lub_inside", tmp_path)
    assert passed, text
    assert_farthest(text, 19.995, 11.997, 15.996)


def test_just_outside_fails(tmp_path):
    # far N+ corner (12.003, 16.004) = 4.001 x (3, 4) um
    text, passed = check("lub_outside", tmp_path)
    assert not passed, text
    assert "LU.b violated" in text
    assert_farthest(text, 20.005, 12.003, 16.004)


def test_exactly_at_limit_passes(tmp_path):
    # tie edge x = 1 um, far N+ edge x = 21 um
    text, passed = check("lub_limit", tmp_path)
    assert passed, text
    measured, at_x, _ = figures(text)
    assert measured == pytest.approx(20.0, abs=TOLERANCE_UM)
    assert at_x == pytest.approx(21.0, abs=TOLERANCE_UM)


# ============================================================================
# Derived layers
# ============================================================================

def test_nplus_inside_nwell_is_ignored(tmp_path):
    # the N+ box in the NWell lies over 50 um from the tie
    text, passed = check("lub_nwell", tmp_path)
    assert passed, text
    assert re.search(r"N\+ Activ in the p-well\s+1 areas", text), text
    assert_farthest(text, 3.0, 4.0, 1.0)


def test_activ_under_nsd_block_is_ignored(tmp_path):
    text, passed = check("lub_nsd_block", tmp_path)
    assert passed, text
    assert_farthest(text, 3.0, 4.0, 1.0)


@pytest.mark.parametrize("case", ["lub_tie_in_nwell", "lub_tie_under_pwell_block"])
def test_psd_activ_outside_the_pwell_is_no_tie(case, tmp_path):
    # the pSD Activ 3 um past the N+ lies outside the p-well, so the only
    # tie is the one 30 um away at the origin
    text, passed = check(case, tmp_path)
    assert not passed, text
    assert re.search(r"pSD ties in the p-well\s+1 areas", text), text
    measured, at_x, _ = figures(text)
    assert measured == pytest.approx(30.0, abs=TOLERANCE_UM), text
    assert at_x == pytest.approx(31.0, abs=TOLERANCE_UM), text


def test_digisub_rim_is_cut_from_the_tie(tmp_path):
    # The drawn tie ends exactly 20 um from the N+ edge, its last nm lies
    # on the DigiSub rim. A tolerance below 1 nm is needed to tell the two.
    text, passed = check("lub_tie_on_digisub_rim", tmp_path)
    assert not passed, text
    measured, at_x, _ = figures(text)
    assert measured == pytest.approx(20.001, abs=0.0005), text
    assert at_x == pytest.approx(21.0, abs=TOLERANCE_UM), text


def test_tie_inside_digisub_counts(tmp_path):
    # as in the kit's deck, only the 1 nm rim of DigiSub leaves the p-well
    text, passed = check("lub_tie_in_digisub", tmp_path)
    assert passed, text
    assert_farthest(text, 3.0, 4.0, 1.0)


def test_tie_ring_in_a_subcell(tmp_path):
    # hole of the ring from 11 to 61 um, so its centre (36, 36) um is 25 um
    # from the ring, and no other N+ point is as far
    text, passed = check("lub_ring", tmp_path)
    assert not passed, text
    assert_farthest(text, 25.0, 36.0, 36.0)


# ============================================================================
# Worst of two
# ============================================================================

@pytest.mark.parametrize("case, x", [("lub_two_near_first", 31.0),
                                     ("lub_two_far_first", -30.0)])
def test_larger_violation_is_reported(case, x, tmp_path):
    text, passed = check(case, tmp_path)
    assert not passed, text
    measured, at_x, _ = figures(text)
    assert measured == pytest.approx(30.0, abs=TOLERANCE_UM), text
    assert at_x == pytest.approx(x, abs=TOLERANCE_UM), text


# ============================================================================
# Worked by hand
# ============================================================================

def test_hand_worked_farthest_point(tmp_path):
    # Tie corners at A = (0, 0) and B = (20, 0) um, both ties below and
    # outside them. The N+ is an L with its corners at (9, 4), (18, 4),
    # (18, 7), (13, 7), (13, 13) and (9, 13) um. Each N+ point is nearest
    # to A or to B, so its distance is min(|P - A|, |P - B|).
    #   vertices    (9, 4) 9.849   (18, 4) 4.472   (18, 7) 7.280
    #               (13, 7) 9.899  (13, 13) 14.765 (9, 13) 15.811
    # The bisector x = 10 cuts the L. On each side the distance is convex,
    # so its maximum lies at a corner of that side, and the new corners
    # are (10, 4) 10.770 and (10, 13) sqrt(10^2 + 13^2) = sqrt(269) = 16.401.
    # The farthest point is therefore (10, 13) um on the top edge, above
    # every vertex of the L.
    text, passed = check("lub_hand", tmp_path)
    assert passed, text
    assert_farthest(text, 16.40122, 10.0, 13.0)


# ============================================================================
# Nothing to measure
# ============================================================================

def test_no_tie_fails(tmp_path):
    text, passed = check("lub_no_tie", tmp_path)
    assert not passed, text
    assert "no pSD tie" in text
    assert "LU.b violated" in text


def test_no_nplus_passes_and_says_so(tmp_path):
    text, passed = check("lub_no_nplus", tmp_path)
    assert passed, text
    assert "no N+ Activ in the p-well" in text


# ============================================================================
# Unusable input
# ============================================================================

def test_missing_gds_fails(tmp_path):
    with pytest.raises(GdsCheckError, match="no such layout"):
        lub.run(tmp_path / "absent.gds", "top", None)


def test_missing_cell_fails(tmp_path):
    gds_path, _ = build("lub_inside", tmp_path)
    with pytest.raises(GdsCheckError, match="no cell"):
        lub.run(gds_path, "absent", None)


def test_truncated_gds_fails(tmp_path):
    gds_path, cell = build("lub_inside", tmp_path)
    data = gds_path.read_bytes()
    gds_path.write_bytes(data[:len(data) // 2])
    with pytest.raises(GdsCheckError):
        lub.run(gds_path, cell, None)


def test_garbled_gds_fails(tmp_path):
    gds_path = tmp_path / "garbled.gds"
    gds_path.write_text("this is not a layout\n")
    with pytest.raises(GdsCheckError):
        lub.run(gds_path, "top", None)


def test_missing_activ_fails(tmp_path):
    gds_path, cell = build("lub_no_activ", tmp_path)
    with pytest.raises(GdsCheckError, match="Activ"):
        lub.run(gds_path, cell, None)


# ============================================================================
# Command
# ============================================================================

@pytest.mark.parametrize("case, status", [("lub_inside", 0), ("lub_outside", 1),
                                          ("lub_no_tie", 1), ("lub_no_activ", 1)])
def test_command_status(case, status, tmp_path):
    gds_path, cell = build(case, tmp_path)
    result = subprocess.run([sys.executable, "-m", "pocogap", "gds-check", "lu_b",
                             "--gds", str(gds_path), "--cell", cell],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == status, result.stdout + result.stderr
