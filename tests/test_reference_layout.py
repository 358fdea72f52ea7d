# ----------------------------------------------------------------------------
# test_reference_layout.py   drawn reference, its pins and its LEF
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
VIEW = ROOT / "views" / "brokaw.json"
DRAW = ROOT / "pocogap" / "layout" / "draw.py"
KIT_KLAYOUT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
PORTS = ["VDD", "VSS", "EN", "VREF", "VSENSE", "TRIM0", "TRIM1", "TRIM2", "TRIM3"]

# Cells by name over the whole hierarchy, the top cell's labels and whether
# each sits on a pin shape of its layer
INSPECT = """
import json
import pya
layout = pya.Layout()
layout.read(gds)
top = layout.top_cell()
counts = {}
for path in top.begin_instances_rec():
    name = path.inst_cell().name.split("$")[0]
    counts[name] = counts.get(name, 0) + 1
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
            labels.append([shape.text.string, info.layer, shape.text.y,
                           not pins.interacting(spot).is_empty()])
box = top.bbox()
print(json.dumps({"top": top.name, "counts": counts,
                  "labels": labels, "bbox": [box.left, box.bottom, box.right, box.top]}))
"""


def _klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on the PATH, so the layout cannot be drawn"
    return path


def _draw(folder, description=VIEW, cell="brokaw"):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), HOME=str(folder))
    return subprocess.run(
        [_klayout(), "-zz", "-rd", f"description={description}", "-rd", f"cell={cell}",
         "-rd", f"gds={folder / 'cell.gds'}", "-rd", f"lef={folder / 'cell.lef'}",
         "-r", str(DRAW)],
        capture_output=True, text=True, env=environment, timeout=600, check=False)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("reference")
    result = _draw(folder)
    assert result.returncode == 0, result.stderr
    script = folder / "inspect.py"
    script.write_text(INSPECT)
    found = subprocess.run(
        [_klayout(), "-zz", "-rd", f"gds={folder / 'cell.gds'}", "-r", str(script)],
        capture_output=True, text=True, timeout=300, check=True)
    return {"gds": json.loads(found.stdout.strip().splitlines()[-1]),
            "lef": (folder / "cell.lef").read_text()}


@pytest.fixture(scope="module")
def cell():
    return json.loads(VIEW.read_text())["cells"]["brokaw"]


def test_every_device_is_drawn(drawn, cell):
    counts = drawn["gds"]["counts"]
    rows = cell["rows"]
    assert drawn["gds"]["top"] == "brokaw"
    assert counts["npn13G2"] == 360
    units = sum(len(row["units"]) for row in rows["resistor"])
    assert units == 99
    assert counts["rppd"] == units + 20
    kinds = {"p": 0, "n": 0}
    for row in rows["mos"]:
        kinds[row["kind"]] += len(row["devices"])
    assert counts["pmosHV"] == kinds["p"] == 15
    assert counts["nmosHV"] == kinds["n"] == 25
    assert counts["cmim"] == 2


def test_no_instance_is_multiplied(cell):
    # the GDS keeps no PCell parameters, so the description that drew it is read
    sized = json.loads(VIEW.read_text())["cells"]
    assert sized["brokaw_core"]["hbt"]["params"] == {"Nx": "1"}
    for device in cell["devices"]:
        assert "m" not in device["params"] and "Nx" not in device["params"]


def test_ports_sit_on_metal4_pins_at_the_top_edge(drawn):
    labels = drawn["gds"]["labels"]
    top = drawn["gds"]["bbox"][3]
    assert sorted(label[0] for label in labels) == sorted(PORTS)
    assert all(layer == 50 and on_pin for _, layer, _, on_pin in labels)
    # each label sits in the middle of a 2 um pin that ends on the top edge
    assert all(top - y == 1000 for _, _, y, _ in labels)


def test_lef_names_every_port(drawn):
    text = drawn["lef"]
    left, bottom, right, top = drawn["gds"]["bbox"]
    assert (left, bottom) == (0, 0)
    assert f"SIZE {right / 1000:.3f} BY {top / 1000:.3f} ;" in text
    assert [line.split()[1] for line in text.splitlines() if line.startswith("  PIN ")] == PORTS
    obstruction = text.split("\n  OBS\n")[1]
    for layer in ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"):
        assert f"LAYER {layer} ;" in obstruction


def test_missing_row_fails(tmp_path, cell):
    description = json.loads(VIEW.read_text())
    description["cells"]["brokaw"]["rows"]["mos"].pop()
    path = tmp_path / "broken.json"
    path.write_text(json.dumps(description))
    result = _draw(tmp_path / "out", path)
    assert result.returncode != 0
    assert "sits in no row" in result.stderr
