# ----------------------------------------------------------------------------
# test_gds_layout.py   dummies and guard ring of small test layouts
# ----------------------------------------------------------------------------

import pathlib

import klayout.db as db
import pytest

from pocogap.gdscheck import gds, layoutcheck
from pocogap.gdscheck.gds import GdsCheckError

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "gds"
CORE = CASES / "layout_core.json"
TOP = CASES / "layout_top.json"
KIT = CASES / "layout_kit.json"
GUARD = db.Box(0, 0, 21500, 19500)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")

    def build(case):
        path = folder / f"{case}.gds"
        top = gds.write_gds(CASES / f"layout_{case}.txt", path)
        return path, top

    return build


def check(built, case, description):
    path, top = built(case)
    return layoutcheck.run(path, top, description)


# ============================================================================
# Passing cells
# ============================================================================

def test_a_core_with_every_dummy_and_a_closed_ring_passes(built):
    text, passed = check(built, "core_pass", CORE)
    assert passed, text
    assert "HBT dummies 12 of 12, on VSS 12, ring sites 12 of 12" in text
    assert "rppd row ends with dummies 2 of 2" in text
    assert "guard ring closed, contacted, on VSS" in text


def test_a_top_cell_checks_its_core_rows_and_outer_ring(built):
    text, passed = check(built, "top_pass", TOP)
    assert passed, text
    assert "HBT dummies 12 of 12" in text
    assert "rppd row ends with dummies 4 of 4" in text
    assert "MOS row ends with dummies 4 of 4" in text
    assert "devices enclosed 31 of 31" in text


# ============================================================================
# HBT dummy ring
# ============================================================================

@pytest.mark.parametrize("case, site", (("core_corner_missing", "site row 0 column 0"),
                                        ("core_edge_missing", "site row 3 column 2")))
def test_a_dummy_ring_one_short_fails(built, case, site):
    text, passed = check(built, case, CORE)
    assert not passed
    assert "HBT dummies 11 of 12, on VSS 11, ring sites 11 of 12" in text
    assert f"{site} at" in text and "holds no npn13G2" in text


def test_a_dummy_off_vss_fails(built):
    text, passed = check(built, "core_dummy_off_vss", CORE)
    assert not passed
    assert "HBT dummies 12 of 12, on VSS 11, ring sites 11 of 12" in text
    assert "site row 1 column 3 at (7.200, 2.400) um is no dummy: B, C, E not on VSS" in text


def test_a_dummy_with_an_open_emitter_fails(built):
    text, passed = check(built, "core_emitter_open", CORE)
    assert not passed
    assert "site row 3 column 3 at (7.200, 7.200) um is no dummy: E not on VSS" in text


# ============================================================================
# Row ends
# ============================================================================

def test_a_resistor_row_without_its_end_dummy_fails(built):
    text, passed = check(built, "core_row_end_missing", CORE)
    assert not passed
    assert "rppd rows 1 of 1, units 5 of 6" in text
    assert "rppd row ends with dummies 1 of 2" in text


def test_an_end_dummy_with_one_head_open_fails(built):
    text, passed = check(built, "top_resistor_head_open", TOP)
    assert not passed
    assert "rppd row ends with dummies 3 of 4" in text
    assert "right end rppd at (14.400, -7.000) um is no dummy, top head not on VSS" in text


def test_an_n_row_end_dummy_with_an_open_gate_fails(built):
    text, passed = check(built, "top_gate_open", TOP)
    assert not passed
    assert "MOS row ends with dummies 3 of 4" in text
    assert "right end nmosHV at (3.200, 13.000) um is no dummy, gate not on VSS" in text


def test_a_p_row_without_its_left_dummy_fails(built):
    text, passed = check(built, "top_pmos_end_missing", TOP)
    assert not passed
    assert "devices n 3, p 2 of n 3, p 3" in text
    assert "MOS row ends with dummies 3 of 4" in text
    assert "not on VDD" in text


# ============================================================================
# Guard ring
# ============================================================================

def test_a_ring_with_one_gap_fails(built):
    text, passed = check(built, "core_ring_gap", CORE)
    assert not passed
    assert "no closed guard ring" in text


def test_an_open_outer_ring_leaves_the_rows_outside(built):
    # the core's own ring is the best loop left, and it holds the core alone
    text, passed = check(built, "top_ring_gap", TOP)
    assert not passed
    assert "guard ring open" in text and "devices enclosed 22 of 31" in text
    assert "nmosHV at (0.000, 13.000) um lies outside the guard ring's loop" in text


def test_a_ring_without_contacts_fails(built):
    text, passed = check(built, "core_ring_uncontacted", CORE)
    assert not passed
    assert "guard ring has no contact under Metal1" in text
    assert "guard ring is not on VSS" in text


def test_a_ring_with_one_side_bare_fails(built):
    text, passed = check(built, "core_ring_top_bare", CORE)
    assert not passed
    assert "contacts 26 on 3 of 4 sides" in text
    assert "without a contact under Metal1: top" in text


# ============================================================================
# Kit PCells: taps and poly around the device bodies
# ============================================================================

def test_a_block_of_kit_pcells_passes(built):
    text, passed = check(built, "kit_pass", KIT)
    assert passed, text
    assert "HBT dummies 2 of 2, on VSS 2, ring sites 2 of 2" in text
    assert "rppd row ends with dummies 2 of 2" in text
    assert "MOS row ends with dummies 2 of 2" in text
    assert "guard ring closed, contacted, on VSS" in text
    assert "devices enclosed 6 of 6, contacts 40 on 4 of 4 sides" in text


@pytest.mark.parametrize("layer", ("nwell", "trans", "gatpoly"))
def test_a_ring_side_covered_across_its_width_opens_the_ring(built, layer):
    # the box reaches 5 nm past both edges of the right side
    text, passed = check(built, f"kit_ring_{layer}_past", KIT)
    assert not passed
    assert "no closed guard ring" in text


@pytest.mark.parametrize("layer", ("nwell", "trans", "gatpoly"))
def test_a_ring_side_left_5_nm_wide_stays_closed(built, layer):
    text, passed = check(built, f"kit_ring_{layer}_short", KIT)
    assert passed, text
    assert "guard ring closed, contacted, on VSS" in text


@pytest.mark.parametrize("layer", ("psd", "gatpoly"))
def test_an_n_well_tie_covered_across_its_width_carries_no_vdd(built, layer):
    # the p row takes VDD only through the tie tab under the box
    text, passed = check(built, f"kit_tab_{layer}_past", KIT)
    assert not passed
    assert "MOS row ends with dummies 0 of 2" in text
    assert ("right end pmosHV at (5.000, 13.000) um is no dummy, "
            "S/D column 1, S/D column 2, gate not on VDD") in text


@pytest.mark.parametrize("layer", ("psd", "gatpoly"))
def test_an_n_well_tie_left_5_nm_wide_carries_vdd(built, layer):
    text, passed = check(built, f"kit_tab_{layer}_short", KIT)
    assert passed, text
    assert "MOS row ends with dummies 2 of 2" in text


def test_an_rppd_body_in_gatpoly_under_polyres_keeps_the_heads_apart(built):
    text, passed = check(built, "kit_body_in_polyres", KIT)
    assert not passed
    assert "rppd row ends with dummies 1 of 2" in text
    assert "right end rppd at (4.200, 3.000) um is no dummy, top head not on VSS" in text


def test_gatpoly_5_nm_past_polyres_joins_the_heads(built):
    text, passed = check(built, "kit_body_past_polyres", KIT)
    assert passed, text
    assert "rppd row ends with dummies 2 of 2" in text


# ============================================================================
# Kit PCells: side band of the guard ring
# ============================================================================

@pytest.mark.parametrize("case, counted", (("kit_band_depth_inside", True),
                                           ("kit_band_depth_past", False),
                                           ("kit_band_corner_inside", False),
                                           ("kit_band_corner_past", True)))
def test_the_one_left_contact_at_the_band_edge(built, case, counted):
    # The contact lies 5 nm inside or past the 5 um band, on a tab of the
    # ring, or 5 nm inside or past the corner square, which is no side's.
    text, passed = check(built, case, KIT)
    assert passed == counted, text
    assert f"contacts 32 on {4 if counted else 3} of 4 sides" in text
    assert ("sides without a contact under Metal1: left," in text) != counted


# ============================================================================
# Kit PCells: the ring among several loops
# ============================================================================

@pytest.mark.parametrize("case, y", (("kit_n_row_above", "23.000"),
                                     ("kit_n_row_below", "-5.000")))
def test_the_loop_with_most_devices_is_taken_whichever_comes_first(built, case, y):
    path, top = built(case)

    # The n row's own p+ ring lies above or below the guard ring, and the
    # merged ptap loops come out in the order of their tops.
    layout, cell = gds.read_cell(path, top)
    loops = [polygon.bbox() for polygon in layoutcheck.Nets(layout, cell).ptap.merged().each()
             if polygon.holes()]
    guard = loops.index(GUARD)
    row = next(index for index, box in enumerate(loops) if not box.overlaps(GUARD))
    assert (guard < row) == (case == "kit_n_row_above"), loops

    text, passed = layoutcheck.run(path, top, KIT)
    assert not passed
    assert "devices enclosed 6 of 8" in text
    assert f"nmosHV at (3.000, {y}) um lies outside the guard ring's loop" in text
    assert f"nmosHV at (5.000, {y}) um lies outside the guard ring's loop" in text


# ============================================================================
# Unusable input
# ============================================================================

def test_a_missing_gds_fails(tmp_path):
    with pytest.raises(GdsCheckError, match="no such layout"):
        layoutcheck.run(tmp_path / "absent.gds", "tiny_core", CORE)


def test_a_gds_without_the_cell_fails(built):
    path, _ = built("core_pass")
    with pytest.raises(GdsCheckError, match="no cell absent_cell"):
        layoutcheck.run(path, "absent_cell", CORE)


def test_a_garbled_gds_fails():
    with pytest.raises(GdsCheckError, match="unreadable layout"):
        layoutcheck.run(CASES / "layout_garbled_gds.txt", "tiny_core", CORE)


def test_a_layout_without_contacts_fails(built):
    with pytest.raises(GdsCheckError, match="layer Cont"):
        check(built, "core_no_cont", CORE)


@pytest.mark.parametrize("description, message", (
    (CASES / "layout_absent.json", "no such description"),
    (CASES / "layout_garbled.json", "garbled description"),
    (CASES / "layout_other.json", "no cell tiny_core"),
    (None, "no description given"),
))
def test_a_missing_or_garbled_description_fails(built, description, message):
    with pytest.raises(GdsCheckError, match=message):
        check(built, "core_pass", description)


def test_a_cell_without_a_vss_label_fails(built):
    with pytest.raises(GdsCheckError, match="no VSS label"):
        check(built, "core_unlabelled", CORE)
