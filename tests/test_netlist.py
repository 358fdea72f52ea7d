# ----------------------------------------------------------------------------
# test_netlist.py   SPICE writer of the matched core
# ----------------------------------------------------------------------------

import copy

import pytest

from pocogap.design import DesignError, pcell_length, snap
from pocogap.netlist import write_netlist

SMALL = {
    "kit": "ihp-sg13g2",
    "cells": {"brokaw_core": {
        "ports": ["CA", "CB", "B", "EA", "EB", "ER", "VSS"],
        "hbt": {
            "device": "npn13G2",
            "params": {"Nx": "1"},
            "rows": ["DDDDD", "DBBBD", "DBABD", "DBBBD", "DDDDD"],
            "nets": {"A": {"C": "CA", "B": "B", "E": "EA"},
                     "B": {"C": "CB", "B": "B", "E": "EB"},
                     "D": {"C": "VSS", "B": "VSS", "E": "VSS"}},
        },
        "resistor": {
            "device": "rppd",
            "params": {"w": "2.2u", "l": "46.2u", "b": "0"},
            "units": ["D", "R2", "R1", "R1", "R2", "D"],
            "strings": [{"name": "R1", "from": "EB", "to": "EA"},
                        {"name": "R2", "from": "EA", "to": "ER"}],
        },
    }},
}


def _lines(description):
    return write_netlist(description).splitlines()


def test_every_hbt_is_its_own_instance():
    lines = _lines(SMALL)
    assert lines[1] == ".subckt brokaw_core CA CB B EA EB ER VSS"
    assert lines[-1] == ".ends brokaw_core"
    hbts = [line for line in lines if line.startswith("XQ")]
    assert len(hbts) == 25
    assert hbts[0] == "XQA0 CA B EA VSS npn13G2 Nx=1"
    assert sum(line.startswith("XQB") for line in hbts) == 8
    assert sum(line.startswith("XQD") for line in hbts) == 16
    assert not any(" m=" in line for line in lines)


def test_strings_run_in_series_from_their_ends():
    lines = _lines(SMALL)
    assert "XR1_0 EB R1_1 VSS rppd w=2.2e-6 l=46.2e-6 b=0" in lines
    assert "XR1_1 R1_1 EA VSS rppd w=2.2e-6 l=46.2e-6 b=0" in lines
    assert "XR2_0 EA R2_1 VSS rppd w=2.2e-6 l=46.2e-6 b=0" in lines
    assert "XR2_1 R2_1 ER VSS rppd w=2.2e-6 l=46.2e-6 b=0" in lines
    assert sum(line.startswith("XRD") for line in lines) == 2


def test_single_unit_string_joins_both_ends():
    description = copy.deepcopy(SMALL)
    description["cells"]["brokaw_core"]["resistor"]["units"] = ["D", "R2", "R1", "D"]
    lines = _lines(description)
    assert "XR1_0 EB EA VSS rppd w=2.2e-6 l=46.2e-6 b=0" in lines


def test_generated_header():
    assert "generated" in _lines(SMALL)[0]


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["hbt"]["rows"].__setitem__(2, "DBXBD"), "unknown HBT letter"),
    (lambda cell: cell["hbt"]["rows"].__setitem__(2, "DBBBD"), "no QA"),
    (lambda cell: cell["resistor"]["params"].__setitem__("w", "2.2"), "not a PCell string"),
    (lambda cell: cell["resistor"]["params"].__setitem__("l", "xu"), "not a number"),
    (lambda cell: cell["resistor"]["units"].append("R3"), "belongs to no"),
    (lambda cell: cell["resistor"]["units"].remove("R2") or
     cell["resistor"]["units"].remove("R2"), "no unit section"),
    (lambda cell: cell.pop("hbt"), "incomplete"),
])
def test_garbled_description_stops(change, message):
    description = copy.deepcopy(SMALL)
    change(description["cells"]["brokaw_core"])
    with pytest.raises(DesignError, match=message):
        write_netlist(description)


def test_missing_cell_stops():
    with pytest.raises(DesignError, match="no cell"):
        write_netlist(SMALL, "brokaw")


def test_lengths_on_the_grid():
    assert snap(46.2012e-6) == pytest.approx(46.2e-6)
    assert pcell_length(46.2012e-6) == "46.2u"
    assert pcell_length(2.2e-6) == "2.2u"
    assert pcell_length(46.2037e-6) == "46.205u"


# ============================================================================
# Full reference
# ============================================================================

def _full():
    # a k = 1 core and the full cell with one group of each kind
    description = copy.deepcopy(SMALL)
    description["cells"]["brokaw"] = {
        "ports": ["VDD", "VSS", "EN", "VREF", "VSENSE", "TRIM0", "TRIM1", "TRIM2", "TRIM3"],
        "instances": [{"name": "XCORE", "cell": "brokaw_core",
                       "nets": {"CA": "CA", "CB": "CB", "B": "B", "EA": "EA", "EB": "EB",
                                "ER": "ER", "VSS": "VSS"}}],
        "devices": [
            {"name": "MPA", "model": "sg13_hv_pmos",
             "nets": {"b": "VDD", "d": "XA", "g": "XA", "s": "VDD"},
             "params": {"l": "18u", "ng": "1", "w": "10u"}},
            {"name": "MT3", "model": "sg13_hv_nmos",
             "nets": {"d": "T3", "g": "TRIM3", "s": "T2", "b": "VSS"},
             "params": {"w": "32u", "l": "0.5u", "ng": "4"}},
            {"name": "CC", "model": "cap_cmim", "nets": {"minus": "CZ", "plus": "XB"},
             "params": {"l": "40.8u", "w": "40.8u"}},
        ],
        "resistor": {
            "device": "rppd",
            "params": {"w": "2.2u", "l": "46.2u", "b": "0"},
            "groups": [
                {"name": "RO", "from": "ER", "to": "T3", "series": 2, "parallel": 3},
                {"name": "RT2", "from": "T2", "to": "T1", "series": 1, "parallel": 2},
                {"name": "RB", "from": "B", "to": "VSS", "series": 2, "parallel": 1},
                {"name": "RS", "from": "T1", "to": "VSS", "series": 1, "parallel": 1,
                 "l": "30.005u"},
            ],
        },
    }
    return description


def _lines_of(description, cell):
    return write_netlist(description, cell).splitlines()


def _device(name):
    return lambda cell: [device for device in cell["devices"] if device["name"] == name][0]


def test_full_cell_holds_the_core_first():
    text = write_netlist(_full(), "brokaw")
    lines = text.splitlines()
    assert lines[0] == "* brokaw   generated by pocogap netlist from the sized description"
    assert lines[1] == ".subckt brokaw_core CA CB B EA EB ER VSS"
    assert lines.count(".ends brokaw_core") == 1
    start = lines.index(".subckt brokaw VDD VSS EN VREF VSENSE TRIM0 TRIM1 TRIM2 TRIM3")
    assert lines.index(".ends brokaw_core") < start
    assert lines[start + 1] == "XCORE CA CB B EA EB ER VSS brokaw_core"
    assert lines[-1] == ".ends brokaw"
    assert text == write_netlist(_full(), "brokaw")
    assert not any(" m=" in line for line in lines)


def test_full_cell_devices_in_pin_order():
    lines = _lines_of(_full(), "brokaw")
    assert "XMPA XA XA VDD VDD sg13_hv_pmos w=10e-6 l=18e-6 ng=1" in lines
    assert "XMT3 T3 TRIM3 T2 VSS sg13_hv_nmos w=32e-6 l=0.5e-6 ng=4" in lines
    assert "XCC XB CZ cap_cmim w=40.8e-6 l=40.8e-6" in lines


def test_groups_of_series_rungs_of_parallel_units():
    lines = _lines_of(_full(), "brokaw")
    unit = "VSS rppd w=2.2e-6 l=46.2e-6 b=0"
    assert [line for line in lines if line.startswith("XRO_")] == [
        f"XRO_0 ER RO_1 {unit}", f"XRO_1 ER RO_1 {unit}", f"XRO_2 ER RO_1 {unit}",
        f"XRO_3 RO_1 T3 {unit}", f"XRO_4 RO_1 T3 {unit}", f"XRO_5 RO_1 T3 {unit}"]
    assert [line for line in lines if line.startswith("XRT2_")] == [
        f"XRT2_0 T2 T1 {unit}", f"XRT2_1 T2 T1 {unit}"]
    assert [line for line in lines if line.startswith("XRB_")] == [
        f"XRB_0 B RB_1 {unit}", f"XRB_1 RB_1 VSS {unit}"]
    assert "XRS_0 T1 VSS VSS rppd w=2.2e-6 l=30.005e-6 b=0" in lines


@pytest.mark.parametrize("change, message", [
    (lambda cell: _device("MPA")(cell).__setitem__("model", "sg13_lv_pmos"),
     "not a known kit device"),
    (lambda cell: _device("MPA")(cell)["nets"].pop("b"), "are not the pins"),
    (lambda cell: _device("CC")(cell)["params"].__setitem__("w", 40.8), "PCell strings"),
    (lambda cell: cell["resistor"]["groups"][0].__setitem__("series", 0), "at least 1"),
    (lambda cell: cell["resistor"]["groups"][1].__setitem__("parallel", 1.5), "at least 1"),
    (lambda cell: cell["resistor"]["groups"][3].__setitem__("l", "30"), "not a PCell string"),
    (lambda cell: cell["instances"][0]["nets"].pop("ER"), "do not match the ports"),
    (lambda cell: cell["instances"][0].__setitem__("cell", "nocell"), "no cell 'nocell'"),
    (lambda cell: cell.pop("devices"), "incomplete"),
])
def test_garbled_full_cell_stops(change, message):
    description = _full()
    change(description["cells"]["brokaw"])
    with pytest.raises(DesignError, match=message):
        write_netlist(description, "brokaw")
