# ----------------------------------------------------------------------------
# test_placement.py   common-centroid placement of the core devices
# ----------------------------------------------------------------------------

import pytest

from pocogap.placement import block_shape, hbt_rows, resistor_units


def _sites(rows, letter):
    return [(row, column) for row, text in enumerate(rows)
            for column, found in enumerate(text) if found == letter]


def _centroid(sites):
    return (sum(row for row, _ in sites) / len(sites),
            sum(column for _, column in sites) / len(sites))


# ============================================================================
# HBT array
# ============================================================================

def test_single_qa_sits_in_the_middle_of_nine():
    assert hbt_rows(1, 8) == ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"]


def test_thirty_two_qa_fill_a_16_by_18_block():
    rows = hbt_rows(32, 8)
    assert len(rows) == 18
    assert {len(row) for row in rows} == {20}
    assert len(_sites(rows, "A")) == 32
    assert len(_sites(rows, "B")) == 256
    assert len(_sites(rows, "D")) == 360 - 288


@pytest.mark.parametrize("qa_count, ratio", [
    (1, 8), (2, 8), (4, 8), (8, 8), (16, 8), (32, 8), (64, 8),
    (2, 1), (3, 2), (6, 1), (10, 3), (5, 4)])
def test_every_placement_is_common_centroid(qa_count, ratio):
    rows = hbt_rows(qa_count, ratio)
    height, width = len(rows), len(rows[0])
    assert all(len(row) == width for row in rows)

    # one ring of dummies, every inner site active
    assert rows[0] == rows[-1] == "D" * width
    assert all(row[0] == row[-1] == "D" for row in rows)
    inner = [row[1:-1] for row in rows[1:-1]]
    assert "D" not in "".join(inner)

    a_sites, b_sites = _sites(rows, "A"), _sites(rows, "B")
    assert len(a_sites) == qa_count
    assert len(b_sites) == ratio * qa_count
    assert _centroid(a_sites) == _centroid(b_sites)
    for row, column in a_sites:
        assert rows[height - 1 - row][width - 1 - column] == "A"


def test_block_is_nearly_square():
    assert block_shape(9) == (3, 3)
    assert block_shape(288) == (16, 18)
    assert block_shape(576) == (24, 24)
    assert block_shape(7) == (1, 7)


def test_qa_is_spread_over_the_block():
    rows = hbt_rows(32, 8)
    per_row = [row.count("A") for row in rows[1:-1]]
    assert per_row == [2] * 16
    a_sites = _sites(rows, "A")
    closest = min((r1 - r2) ** 2 + (c1 - c2) ** 2
                  for index, (r1, c1) in enumerate(a_sites)
                  for r2, c2 in a_sites[index + 1:])
    assert closest >= 9


def test_placement_is_repeatable():
    assert hbt_rows(32, 8) == hbt_rows(32, 8)


@pytest.mark.parametrize("qa_count, ratio, message", [
    (0, 8, "qa_count must be at least 1"),
    (-1, 8, "qa_count must be at least 1"),
    (1, 0, "ratio must be at least 1"),
    (2.0, 8, "whole number"),
    (True, 8, "whole number"),
    (1, 1, "point-symmetrically"),
    (3, 3, "point-symmetrically"),
])
def test_impossible_arrays_are_refused(qa_count, ratio, message):
    with pytest.raises(ValueError, match=message):
        hbt_rows(qa_count, ratio)


# ============================================================================
# Resistor row
# ============================================================================

def _positions(units, name):
    return [index for index, unit in enumerate(units) if unit == name]


def test_row_of_the_contract_example():
    assert resistor_units(4, 4) == ["D", "R2", "R2", "R1", "R1", "R1", "R1",
                                    "R2", "R2", "D"]


@pytest.mark.parametrize("r1_units, r2_units", [(4, 16), (4, 15), (1, 2), (3, 16), (2, 1)])
def test_strings_share_the_row_centre(r1_units, r2_units):
    units = resistor_units(r1_units, r2_units)
    assert units[0] == units[-1] == "D"
    assert units.count("D") == 2
    assert units.count("R1") == r1_units
    assert units.count("R2") == r2_units
    assert units == units[::-1]
    centre = (len(units) - 1) / 2
    for name in ("R1", "R2"):
        positions = _positions(units, name)
        assert sum(positions) / len(positions) == centre


def test_r1_sits_in_the_middle():
    units = resistor_units(4, 16)
    assert _positions(units, "R1") == [9, 10, 11, 12]
    assert len(units) == 22


@pytest.mark.parametrize("r1_units, r2_units, message", [
    (0, 16, "r1_units must be at least 1"),
    (4, 0, "r2_units must be at least 1"),
    (4, "16", "whole number"),
    (3, 15, "both odd"),
])
def test_impossible_rows_are_refused(r1_units, r2_units, message):
    with pytest.raises(ValueError, match=message):
        resistor_units(r1_units, r2_units)
