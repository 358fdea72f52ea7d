# ----------------------------------------------------------------------------
# test_design.py   sized description of the core
# ----------------------------------------------------------------------------

import json
import pathlib
import types

import pytest

from pocogap.design import (DesignError, Reference, Section, Split, describe, pcell_length,
                            read_description, spice_length, write_description)
from pocogap.floorplan import placed
from pocogap.netlist import write_netlist
from pocogap.spec import load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
SPEC = load_spec(ROOT / "signoff" / "brokaw.limits.toml", ROOT / "designs" / "brokaw.toml")


def _sizing(qa_count=32, r1_units=4, r2_units=16):
    return types.SimpleNamespace(
        qa_count=qa_count, branch_current=2.5e-6, dvbe=0.05493, gain=7.98,
        r1=21972.0, r2=87888.0, unit_ohms=5493.0, unit_w=2.2e-6,
        unit_l=46.2012e-6, r1_units=r1_units, r2_units=r2_units,
        sigma_total=0.0056)


def test_core_at_k32():
    cell = describe(SPEC, _sizing())["cells"]["brokaw_core"]
    rows = cell["hbt"]["rows"]
    letters = "".join(rows)
    assert letters.count("A") == 32
    assert letters.count("B") == 256
    assert letters.count("D") == 2 * len(rows) + 2 * len(rows[0]) - 4
    assert set(rows[0]) == set(rows[-1]) == {"D"}
    assert cell["resistor"]["params"] == {"w": "2.2u", "l": "46.2u", "b": "0"}
    units = cell["resistor"]["units"]
    assert units[0] == units[-1] == "D"
    assert units.count("R1") == 4 and units.count("R2") == 16


def test_netlist_of_the_description_counts_every_device():
    lines = write_netlist(describe(SPEC, _sizing())).splitlines()
    assert sum(line.startswith("XQA") for line in lines) == 32
    assert sum(line.startswith("XQB") for line in lines) == 256
    assert sum(line.startswith("XR2_") for line in lines) == 16


def test_impossible_placement_stops():
    with pytest.raises(DesignError, match="cannot be placed"):
        describe(SPEC, _sizing(qa_count=0))


def test_round_trip(tmp_path):
    description = describe(SPEC, _sizing(qa_count=1, r2_units=12))
    path = tmp_path / "design.json"
    write_description(description, path)
    assert read_description(path) == json.loads(path.read_text())
    assert path.read_text().endswith("}\n")


def test_garbled_or_missing_description_stops(tmp_path):
    path = tmp_path / "design.json"
    path.write_text('{"cells": ')
    with pytest.raises(DesignError, match="garbled"):
        read_description(path)
    with pytest.raises(DesignError, match="cannot read"):
        read_description(tmp_path / "absent.json")
    path.write_text('{"kit": "ihp-sg13g2"}')
    with pytest.raises(DesignError, match="no 'cells'"):
        read_description(path)


def test_spice_length_inverts_pcell_length():
    for metres in (2.2e-6, 46.31e-6, 5e-9, 40.8e-6):
        assert float(spice_length(pcell_length(metres))) == pytest.approx(metres)
    assert spice_length("0.005u") == "0.005e-6"


@pytest.mark.parametrize("text, message", [
    ("0u", "must be positive"),
    ("-2.2u", "must be positive"),
    ("2.2", "not a PCell string"),
    (2.2e-6, "not a PCell string"),
    ("wideu", "not a number"),
])
def test_spice_length_refuses(text, message):
    with pytest.raises(DesignError, match=message):
        spice_length(text)


# ============================================================================
# Full reference
# ============================================================================

def _reference(r2=Split(14, Section(1, 1)), ra=Split(8, Section(3, 4)), rb=Split(48, None)):
    return Reference(r2=r2, ra=ra, rb=rb, figures={"r2_units": 15.875})


def test_reference_holds_the_core_with_its_fixed_units():
    description = describe(SPEC, _sizing(), _reference())
    core = description["cells"]["brokaw_core"]
    assert core["resistor"]["units"].count("R2") == 14
    assert core["sizing"]["r2_units"] == 14
    assert core["ports"] == ["CA", "CB", "B", "EA", "EB", "ER", "VSS"]
    cell = description["cells"]["brokaw"]
    assert cell["ports"] == ["VDD", "VSS", "EN", "VREF", "VSENSE",
                             "TRIM0", "TRIM1", "TRIM2", "TRIM3"]
    assert cell["instances"] == [{"name": "XCORE", "cell": "brokaw_core",
                                  "nets": {port: port for port in core["ports"]}}]
    assert cell["sizing"] == {"r2_units": 15.875}


def test_reference_devices_take_the_design_file_sizes():
    cell = placed(describe(SPEC, _sizing(), _reference()))["cells"]["brokaw"]
    devices = {device["name"]: device for device in cell["devices"]}
    assert devices["MPA"] == {"name": "MPA", "model": "sg13_hv_pmos",
                              "nets": {"d": "XA", "g": "XA", "s": "VDD", "b": "VDD"},
                              "params": {"w": "10u", "l": "18u", "ng": "1"}, "parts": 2}
    assert devices["MPC"]["nets"] == {"d": "VSS", "g": "XA", "s": "VC", "b": "VDD"}
    assert devices["MNB"]["nets"]["s"] == "VSENSE"
    assert devices["CC"] == {"name": "CC", "model": "cap_cmim",
                             "nets": {"plus": "XB", "minus": "CZ"},
                             "params": {"w": "40.8u", "l": "40.8u"}}
    assert devices["MT3"]["params"] == {"w": "32u", "l": "0.5u", "ng": "4"}
    assert devices["MT0"]["nets"] == {"d": "T0", "g": "TRIM0", "s": "VSS", "b": "VSS"}
    assert devices["CCA"]["nets"] == {"plus": "CA", "minus": "VSS"}
    # 26 devices and a rail dummy at each end of the 6 MOS rows
    assert len(devices) == 38
    assert sum(name.startswith("MD") for name in devices) == 12


@pytest.mark.parametrize("current, clamp, startup", [
    (2.0e-6, "2u", "1u"),
    (2.5e-6, "2u", "1u"),
    (3.51e-6, "5.54u", "1.41u"),
    (5.0e-6, "16u", "2u"),
])
def test_clamp_and_startup_are_sized_from_the_branch_current(current, clamp, startup):
    sizing = _sizing()
    sizing.branch_current = current
    cell = describe(SPEC, sizing, _reference())["cells"]["brokaw"]
    devices = {device["name"]: device for device in cell["devices"]}
    assert devices["MPC"]["params"] == {"w": clamp, "l": "1u", "ng": "1"}
    assert devices["MSX"]["params"]["w"] == startup
    assert devices["MSE"]["params"]["w"] == startup
    # the other devices keep their sizes
    assert devices["MPA"]["params"]["w"] == "10u"
    assert devices["MEA"]["params"]["w"] == "1u"


def test_reference_is_described_unplaced():
    cell = describe(SPEC, _sizing(), _reference())["cells"]["brokaw"]
    assert cell["rows"] == {"mos": [], "resistor": []}
    assert cell["resistor"]["dummies"] == []
    assert len(cell["devices"]) == 26
    assert not any(device["name"].startswith("MD") for device in cell["devices"])


def test_reference_resistor_groups():
    cell = describe(SPEC, _sizing(), _reference())["cells"]["brokaw"]
    groups = {group["name"]: group for group in cell["resistor"]["groups"]}
    assert cell["resistor"]["params"] == {"w": "2.2u", "l": "46.2u", "b": "0"}
    assert groups["RO"] == {"name": "RO", "from": "ER", "to": "T3", "series": 1, "parallel": 1}
    assert [(groups[name]["from"], groups[name]["to"], groups[name]["parallel"])
            for name in ("RT3", "RT2", "RT1", "RT0")] == \
        [("T3", "T2", 1), ("T2", "T1", 2), ("T1", "T0", 4), ("T0", "VSS", 8)]
    assert groups["RZ"] == {"name": "RZ", "from": "CZ", "to": "VREF", "series": 7,
                            "parallel": 1}
    assert (groups["RA"]["from"], groups["RA"]["to"], groups["RA"]["series"]) == \
        ("VSENSE", "RAX", 8)
    assert (groups["RAO"]["from"], groups["RAO"]["to"], groups["RAO"]["series"],
            groups["RAO"]["parallel"]) == ("RAX", "B", 3, 4)
    assert (groups["RB"]["from"], groups["RB"]["to"], groups["RB"]["series"]) == ("B", "VSS", 48)


def test_section_and_split():
    assert Section(3, 4).units == 0.75 and Section(3, 4).count == 12
    assert Split(8, Section(3, 4)).units == 8.75 and Split(8, Section(3, 4)).count == 20
    assert Split(48, None).units == 48 and Split(48, None).spread_terms() == 48
