# ----------------------------------------------------------------------------
# test_layout.py   core layout, its LEF and the description reader
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import shutil
import subprocess

import pytest

from pocogap.design import DesignError
from pocogap.layout.description import core_from, read_core
from pocogap.layout.routing import BOTTOM, TOP, resistor_terminals, track_levels

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "layout_k1.json"
DRAW = ROOT / "pocogap" / "layout" / "draw.py"
KIT_KLAYOUT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
PORTS = {"CA", "CB", "B", "EA", "EB", "ER", "VSS"}

# Counts the PCell instances and the port labels of the drawn GDS.
INSPECT = """
import json
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
counts = {}
for instance in top.each_inst():
    name = instance.cell.name.split("$")[0]
    counts[name] = counts.get(name, 0) + instance.size()
labels = []
for index in layout.layer_indexes():
    info = layout.get_info(index)
    if info.datatype != 25:
        continue
    pins = pya.Region(top.shapes(layout.layer(info.layer, 2)))
    for shape in top.shapes(index).each():
        if shape.is_text():
            spot = pya.Region(pya.Box(shape.text.x - 1, shape.text.y - 1,
                                      shape.text.x + 1, shape.text.y + 1))
            labels.append([shape.text.string, info.layer,
                           not pins.interacting(spot).is_empty()])
box = top.bbox()
print(json.dumps({"top": top.name, "tops": len(layout.top_cells()), "counts": counts,
                  "labels": sorted(labels), "bbox": [box.left, box.bottom, box.right, box.top]}))
"""


def _klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on the PATH, so the layout cannot be drawn"
    return path


def _draw(description, folder, library=KIT_KLAYOUT):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(library), HOME=str(folder))
    return subprocess.run(
        [_klayout(), "-zz", "-rd", f"description={description}", "-rd", "cell=brokaw_core",
         "-rd", f"gds={folder / 'core.gds'}", "-rd", f"lef={folder / 'core.lef'}",
         "-r", str(DRAW)],
        capture_output=True, text=True, env=environment, timeout=300, check=False)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("layout")
    first = _draw(CASE, folder / "first")
    second = _draw(CASE, folder / "second")
    assert first.returncode == 0, first.stderr
    assert second.returncode == 0, second.stderr
    script = folder / "inspect.py"
    script.write_text(INSPECT)
    found = subprocess.run(
        [_klayout(), "-zz", "-rd", f"gds={folder / 'first' / 'core.gds'}", "-r", str(script)],
        capture_output=True, text=True, timeout=120, check=True)
    return {"gds": json.loads(found.stdout.strip().splitlines()[-1]),
            "lef": (folder / "first" / "core.lef").read_bytes(),
            "again": (folder / "second" / "core.lef").read_bytes()}


def _garbled(tmp_path, change):
    description = json.loads(CASE.read_text())
    change(description["cells"]["brokaw_core"])
    path = tmp_path / "garbled.json"
    path.write_text(json.dumps(description))
    return path


# ============================================================================
# Drawn case, k = 1
# ============================================================================

def test_devices_of_the_case_are_drawn(drawn):
    case = json.loads(CASE.read_text())["cells"]["brokaw_core"]
    gds = drawn["gds"]
    assert gds["top"] == "brokaw_core"
    assert gds["tops"] == 1
    assert gds["counts"]["npn13G2"] == sum(len(row) for row in case["hbt"]["rows"]) == 25
    assert gds["counts"]["rppd"] == len(case["resistor"]["units"]) == 18


def test_seven_port_labels_sit_on_pins(drawn):
    labels = drawn["gds"]["labels"]
    assert {label[0] for label in labels} == PORTS
    assert len(labels) == 7
    assert all(on_pin for _, _, on_pin in labels)
    assert {layer for name, layer, _ in labels if name == "VSS"} == {8}
    assert {layer for name, layer, _ in labels if name != "VSS"} == {50}


def test_lef_matches_the_layout(drawn):
    text = drawn["lef"].decode()
    left, bottom, right, top = drawn["gds"]["bbox"]
    assert (left, bottom) == (0, 0)
    assert f"SIZE {right / 1000:.3f} BY {top / 1000:.3f} ;" in text
    assert text.startswith("VERSION 5.8 ;")
    assert "CLASS BLOCK ;" in text and "ORIGIN 0 0 ;" in text
    assert {line.split()[1] for line in text.splitlines()
            if line.startswith("  PIN ")} == PORTS
    assert "USE GROUND ;" in text
    obstruction = text.split("\n  OBS\n")[1]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4"):
        assert f"LAYER {layer} ;" in obstruction


def test_lef_is_repeatable(drawn):
    assert drawn["lef"] == drawn["again"]


# ============================================================================
# Refused input
# ============================================================================

def test_garbled_description_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(CASE.read_text()[:200])
    result = _draw(path, tmp_path / "out")
    assert result.returncode != 0
    assert "garbled description" in result.stderr
    assert not (tmp_path / "out" / "core.lef").exists()


def test_missing_description_fails(tmp_path):
    result = _draw(tmp_path / "none.json", tmp_path / "out")
    assert result.returncode != 0
    assert "cannot read" in result.stderr


def test_unknown_letter_fails(tmp_path):
    path = _garbled(tmp_path, lambda cell: cell["hbt"]["rows"].__setitem__(2, "DBXBD"))
    result = _draw(path, tmp_path / "out")
    assert result.returncode != 0
    assert "unknown letter 'X'" in result.stderr


def test_missing_pcell_library_fails(tmp_path):
    empty = tmp_path / "nokit"
    empty.mkdir()
    result = _draw(CASE, tmp_path / "out", library=empty)
    assert result.returncode != 0
    assert "SG13_dev" in result.stderr


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell["hbt"]["rows"].append("DD"), "rows differ in length"),
    (lambda cell: cell["hbt"].__setitem__("device", "npn13G2L"), "is not npn13G2"),
    (lambda cell: cell["hbt"]["params"].__setitem__("Nx", "2"), "Nx must be"),
    (lambda cell: cell["hbt"]["nets"]["D"].__setitem__("E", "EA"), "only some terminals"),
    (lambda cell: cell["resistor"]["params"].__setitem__("w", "2.2"), "not a PCell string"),
    (lambda cell: cell["resistor"]["units"].__setitem__(1, "R3"), "unknown unit 'R3'"),
    (lambda cell: cell["resistor"]["strings"][1].__setitem__("to", "GND"), "not a port"),
    (lambda cell: cell["ports"].append("VREF"), "port VREF reaches no device"),
    (lambda cell: cell.pop("resistor"), "no 'resistor'"),
])
def test_reader_refuses(tmp_path, change, message):
    path = _garbled(tmp_path, change)
    with pytest.raises(DesignError, match=message):
        read_core(path, "brokaw_core")


def test_reader_snaps_lengths():
    description = json.loads(CASE.read_text())
    description["cells"]["brokaw_core"]["resistor"]["params"]["l"] = "46.2024u"
    assert core_from(description, "brokaw_core").length == 46200


# ============================================================================
# Resistor joints
# ============================================================================

def test_strings_snake_left_to_right():
    core = core_from(json.loads(CASE.read_text()), "brokaw_core")
    terminals = resistor_terminals(core.units, core.strings)
    assert len(terminals) == 2 * len(core.units)
    first_r1 = core.units.index("R1")
    assert (first_r1, BOTTOM, "EB") in terminals
    assert (first_r1, TOP, "R1_1") in terminals
    assert (first_r1 + 1, TOP, "R1_1") in terminals
    assert (first_r1 + 3, BOTTOM, "EA") in terminals
    assert (1, BOTTOM, "EA") in terminals
    assert (len(core.units) - 2, BOTTOM, "ER") in terminals
    assert (0, TOP, "VSS") in terminals


def test_overlapping_tracks_take_separate_levels():
    spans = {"a": (0, 100), "b": (50, 200), "c": (500, 600), "d": (150, 400)}
    assert track_levels(spans, 300) == {"a": 0, "b": 1, "d": 2, "c": 0}
    assert track_levels({"a": (0, 100), "b": (399, 500)}, 300) == {"a": 0, "b": 1}
    assert track_levels({"a": (0, 100), "b": (400, 500)}, 300) == {"a": 0, "b": 0}
