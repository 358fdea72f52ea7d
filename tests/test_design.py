# ----------------------------------------------------------------------------
# test_design.py   sized description of the core
# ----------------------------------------------------------------------------

import json
import pathlib
import types

import pytest

from pocogap.design import (DesignError, describe, read_description,
                            write_description)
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
