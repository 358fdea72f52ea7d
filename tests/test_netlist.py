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
