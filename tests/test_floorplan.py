# ----------------------------------------------------------------------------
# test_floorplan.py   rows of the reference and its channel levels
# ----------------------------------------------------------------------------

import copy
import json
import pathlib

import pytest

from pocogap import design, floorplan
from pocogap.design import DesignError, Section, Split
from pocogap.layout.description import reference_from
from pocogap.layout.routing import (
    ABOVE, BELOW, BOTH, band_of, channel_levels, stub_clashes,
)

ROOT = pathlib.Path(__file__).resolve().parent.parent
VIEW = ROOT / "views" / "brokaw.json"


@pytest.fixture(scope="module")
def sized():
    return json.loads(VIEW.read_text())


@pytest.fixture(scope="module")
def cell(sized):
    return sized["cells"]["brokaw"]


def _units(cell):
    return floorplan.unit_sections(cell["resistor"]["groups"])


# ============================================================================
# Resistor rows
# ============================================================================

def test_every_unit_section_sits_in_one_row(cell):
    rows = cell["rows"]["resistor"]
    placed = [unit[0] for row in rows for unit in row["units"]
              if not unit[0].startswith(floorplan.DUMMY_UNIT)]
    assert sorted(placed) == sorted(unit[0] for unit in _units(cell))


def test_rows_keep_the_netlist_nets(cell):
    nets = {name: {first, second} for name, first, second in _units(cell)}
    for row in cell["rows"]["resistor"]:
        for name, bottom, top in row["units"]:
            if name.startswith(floorplan.DUMMY_UNIT):
                assert bottom == top == "VSS"
            else:
                assert {bottom, top} == nets[name]


def test_every_row_ends_in_dummies(cell):
    for row in cell["rows"]["resistor"]:
        assert row["units"][0][0].startswith(floorplan.DUMMY_UNIT)
        assert row["units"][-1][0].startswith(floorplan.DUMMY_UNIT)
    assert len(cell["resistor"]["dummies"]) == 8


def test_divider_rows_are_symmetric(cell):
    for row in cell["rows"]["resistor"][1:]:
        kinds = [unit[0].rsplit("_", 1)[0] for unit in row["units"][1:-1]]
        assert kinds == kinds[::-1]
        ra = sum(kind in ("RA", "RAO") for kind in kinds)
        assert ra == 10 and kinds.count("RB") == 24


def test_each_rung_of_the_odd_section_is_mirrored(cell):
    for row in cell["rows"]["resistor"][1:]:
        places = {}
        for index, (name, bottom, top) in enumerate(row["units"]):
            if name.startswith("RAO"):
                places.setdefault((bottom, top), []).append(index)
        last = len(row["units"]) - 1
        for indices in places.values():
            assert sorted(last - index for index in indices) == sorted(indices)


def test_nets_keep_one_side(cell):
    sides = {}
    for row in cell["rows"]["resistor"]:
        for name, bottom, top in row["units"]:
            if name.startswith(floorplan.DUMMY_UNIT):
                continue
            assert sides.setdefault(bottom, 0) == 0
            assert sides.setdefault(top, 1) == 1


def test_odd_loop_is_refused():
    with pytest.raises(floorplan.FloorplanError, match="odd loop"):
        floorplan.unit_sides([("R_0", "A", "B"), ("R_1", "B", "C"), ("R_2", "C", "A")])


def test_uneven_divider_is_refused(cell):
    units = [unit for unit in _units(cell) if unit[0] != "RB_47"]
    with pytest.raises(floorplan.FloorplanError, match="47 units of RB"):
        floorplan.divider_rows(units)


def test_odd_section_of_single_rungs_is_refused():
    # 8 + 2/1: two rungs of one unit each, which two rows cannot share
    groups = (design.split_groups("RA", "VSENSE", "B", Split(8, Section(2, 1)))
              + design.split_groups("RB", "B", "VSS", Split(40, None)))
    units = floorplan.unit_sections(groups)
    with pytest.raises(floorplan.FloorplanError, match="rungs of RAO"):
        floorplan.divider_rows(units)
    assert not floorplan.divider_fits(groups)


def test_trim_order_must_use_every_unit(cell):
    units = [unit for unit in _units(cell) if unit[0].startswith(("RT", "RO"))]
    with pytest.raises(floorplan.FloorplanError, match="more units of RT3"):
        floorplan.trim_row(units, floorplan.TRIM_ORDER + ("RT3",))
    with pytest.raises(floorplan.FloorplanError, match="leaves units of RT0 out"):
        floorplan.trim_row(units, floorplan.TRIM_ORDER[1:])


@pytest.mark.parametrize("odd", [Section(1, 1), Section(3, 4), Section(2, 2)])
def test_odd_section_of_r2_sits_whole_in_its_place(odd):
    groups = design.reference_groups(odd, Split(8, Section(3, 4)), Split(48, None), 7)
    units = [unit for unit in floorplan.unit_sections(groups)
             if unit[0].startswith(("RT", "RO"))]
    row = floorplan.trim_row(units)
    names = [unit[0].rsplit("_", 1)[0] for unit in row]
    place = floorplan.TRIM_ORDER.index("RO")
    count = odd.series * odd.parallel
    assert names[place:place + count] == ["RO"] * count
    assert names[:place] + names[place + count:] == [
        group for group in floorplan.TRIM_ORDER if group != "RO"]


# ============================================================================
# MOS rows
# ============================================================================

def test_mirror_and_cascode_are_interdigitated(cell):
    rows = {row["name"]: row["devices"] for row in cell["rows"]["mos"]}
    assert rows["pmos_mirror"][2:6] == ["MPA_0", "MPB_0", "MPB_1", "MPA_1"]
    assert rows["nmos_cascode"][2:6] == ["MCA_0", "MCB_0", "MCB_1", "MCA_1"]


def test_every_row_has_rail_dummies_of_its_neighbours_size(cell):
    devices = {device["name"]: device for device in cell["devices"]}
    for row in cell["rows"]["mos"]:
        rail = floorplan.RAIL[row["kind"]]
        for end, neighbour in ((row["devices"][0], row["devices"][1]),
                               (row["devices"][-1], row["devices"][-2])):
            dummy = devices[end]
            assert set(dummy["nets"].values()) == {rail}
            parts = dict(floorplan.parts_of(devices[neighbour.rsplit("_", 1)[0]]
                                            if neighbour not in devices else
                                            devices[neighbour]))
            assert dummy["params"] == parts[neighbour]


def test_split_device_halves_its_width(cell):
    mirror = next(device for device in cell["devices"] if device["name"] == "MPA")
    assert mirror["params"]["w"] == "10u" and mirror["parts"] == 2
    assert [params["w"] for _, params in floorplan.parts_of(mirror)] == ["5u", "5u"]


def test_device_left_out_of_the_rows_is_refused(cell):
    devices = [device for device in cell["devices"] if not device["name"].startswith("MD")]
    rows = [row for row in floorplan.MOS_ROWS if row[0] != "nmos_startup"]
    with pytest.raises(floorplan.FloorplanError, match="MSE sits in no row"):
        floorplan.mos_rows(devices, rows)


def test_device_of_the_wrong_kind_is_refused(cell):
    devices = [device for device in cell["devices"] if not device["name"].startswith("MD")]
    rows = (("pmos_wrong", "p", ("MN2",)),)
    with pytest.raises(floorplan.FloorplanError, match="MN2 is not a sg13_hv_pmos"):
        floorplan.mos_rows(devices, rows)


def test_bad_part_count_is_refused():
    with pytest.raises(floorplan.FloorplanError, match="parts 0"):
        floorplan.parts_of({"name": "MPA", "params": {"w": "10u"}, "parts": 0})


# ============================================================================
# Placed description
# ============================================================================

def _unplaced(sized):
    # the view as the sizing describes it, before the floorplan adds its rows
    cells = copy.deepcopy(sized["cells"])
    cell = cells["brokaw"]
    cell["devices"] = [device for device in cell["devices"]
                       if not device["name"].startswith("MD")]
    cell["resistor"]["dummies"] = []
    cell["rows"] = {"mos": [], "resistor": []}
    return dict(sized, cells=cells)


def test_placing_the_unplaced_view_gives_the_view(sized):
    unplaced = _unplaced(sized)
    before = copy.deepcopy(unplaced)
    assert floorplan.placed(unplaced) == sized
    assert unplaced == before


def test_lone_core_is_left_as_it_is(sized):
    core = {"kit": sized["kit"], "cells": {"brokaw_core": sized["cells"]["brokaw_core"]}}
    assert floorplan.placed(core) == core


def test_placing_twice_is_refused(sized):
    with pytest.raises(DesignError, match="brokaw cannot be placed: device MD0 sits in no row"):
        floorplan.placed(sized)


@pytest.mark.parametrize("description, message", [
    ({"kit": "ihp-sg13g2"}, "no cells"),
    ({"cells": {"brokaw": {"resistor": {"groups": []}}}}, "garbled cell"),
    (None, "no cells"),
])
def test_garbled_description_is_refused(description, message):
    with pytest.raises(DesignError, match=message):
        floorplan.placed(description)


def test_cell_without_resistor_groups_is_refused(sized):
    unplaced = _unplaced(sized)
    del unplaced["cells"]["brokaw"]["resistor"]["groups"]
    with pytest.raises(DesignError, match="garbled cell .*groups"):
        floorplan.placed(unplaced)


# ============================================================================
# Description reader
# ============================================================================

def test_reader_gives_the_rows(sized):
    reference = reference_from(sized, "brokaw")
    assert [row[0] for row in reference.mos_rows] == [row[0] for row in floorplan.MOS_ROWS]
    assert [(capacitor["name"], capacitor["nets"]) for capacitor in reference.capacitors] == [
        ("CC", {"plus": "XB", "minus": "CZ"}), ("CCA", {"plus": "CA", "minus": "VSS"})]


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["rows"]["mos"][0]["devices"].append("MT3"), "placed twice"),
    (lambda cell: cell["rows"]["mos"][0].update(kind="q"), "neither p nor n"),
    (lambda cell: cell["rows"]["mos"][1]["devices"].remove("MNB"), "MNB sits in no row"),
    (lambda cell: cell["rows"]["resistor"][0]["units"][1].pop(), "not \\[name, bottom, top\\]"),
    (lambda cell: cell["resistor"]["groups"][0].update(l="20u"), "not of the unit's length"),
    (lambda cell: cell.pop("rows"), "no 'rows'"),
])
def test_reader_refuses(sized, change, message):
    broken = copy.deepcopy(sized)
    change(broken["cells"]["brokaw"])
    with pytest.raises(DesignError, match=message):
        reference_from(broken, "brokaw")


# ============================================================================
# Channel levels
# ============================================================================

def test_bands_follow_the_stub_sides():
    assert band_of({"below"}) == BELOW
    assert band_of({"above"}) == ABOVE
    assert band_of({"below", "above"}) == BOTH


def test_rising_nets_take_the_lower_levels():
    spans = {"UP": (0, 10), "DOWN": (20, 30), "MID": (40, 50)}
    bands = {"UP": BELOW, "DOWN": ABOVE, "MID": BOTH}
    assert channel_levels(spans, bands, 1) == {"UP": 0, "MID": 1, "DOWN": 2}
    bands = {"UP": ABOVE, "DOWN": BELOW, "MID": BOTH}
    assert channel_levels(spans, bands, 1) == {"DOWN": 0, "MID": 1, "UP": 2}


def test_stubs_of_two_nets_clash_only_when_they_overlap():
    levels = {"A": 1, "B": 1, "C": 2}
    stubs = [("A", 1000, "below"), ("B", 1500, "above")]
    assert stub_clashes(stubs, levels, 600) == [(stubs[0], stubs[1])]
    assert stub_clashes([("A", 1000, "below"), ("B", 1600, "above")], levels, 600) == []
    assert stub_clashes([("A", 1000, "below"), ("C", 1000, "above")], levels, 600) == []
    assert stub_clashes([("A", 1000, "below"), ("A", 1000, "above")], levels, 600) == []
