# ----------------------------------------------------------------------------
# test_mos_row.py   stubs, dummies and refused input of MOS rows
# ----------------------------------------------------------------------------

import json
import os
import pathlib
import shutil
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASE = ROOT / "tests" / "cases" / "mos_rows.json"
KIT_KLAYOUT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/klayout"
EDGE_CLEAR = 500
STUB_PITCH = 600
STUB_WIDTH = 300
RAILS = {"p": "VDD", "n": "VSS"}

# Draws one row and reports its stubs, device spans and the shape extents.
DRAW_ROW = """
import json
import sys
sys.path.insert(0, root)
import pya
from pocogap.layout.canvas import DrawError, new_layout
from pocogap.layout.mos import draw_mos_row

row = json.load(open(row_file))
layout = new_layout()
try:
    block = draw_mos_row(layout, "row", row["kind"], row["devices"])
except DrawError as error:
    sys.stderr.write(f"mos row: {error}\\n")
    sys.exit(1)

cell = block.cell
metal2 = pya.Region(cell.begin_shapes_rec(layout.layer(10, 0))).merged()
ends = []
for stub in block.stubs:
    edge = block.height if stub.side == "top" else 0
    inside = edge - 1 if stub.side == "top" else 1
    probe = pya.Region(pya.Box(stub.x - stub.width // 2, min(edge, inside),
                               stub.x + stub.width // 2, max(edge, inside)))
    reach = [polygon.bbox() for polygon in metal2.each()
             if not pya.Region(polygon).interacting(probe).is_empty()]
    ends.append(bool(reach) and (probe - metal2).is_empty()
                and all(box.bottom >= 0 and box.top <= block.height for box in reach))

others = pya.Region()
upper = 0
for index in layout.layer_indexes():
    info = layout.get_info(index)
    shapes = pya.Region(cell.begin_shapes_rec(index))
    if info.layer in (30, 49, 50, 66, 67, 125, 126, 133, 134) and not shapes.is_empty():
        upper += 1
    if (info.layer, info.datatype) != (10, 0):
        others += shapes
box = others.bbox()

spans = []
for instance in cell.each_inst():
    activ = pya.Region(instance.cell.begin_shapes_rec(layout.layer(1, 0))).bbox()
    activ = activ.transformed(instance.trans)
    spans.append([activ.left, activ.right])
spans.sort()

print(json.dumps({
    "width": block.width, "height": block.height, "devices": block.devices,
    "stubs": [[stub.net, stub.x, stub.side, stub.width] for stub in block.stubs],
    "ends": ends, "upper": upper, "spans": spans,
    "others": [box.left, box.bottom, box.right, box.top],
}))
"""


def _klayout():
    path = shutil.which("klayout")
    assert path, "klayout is not on the PATH, so the rows cannot be drawn"
    return path


def _draw(row, folder):
    folder.mkdir(parents=True, exist_ok=True)
    row_file = folder / "row.json"
    row_file.write_text(json.dumps(row))
    script = folder / "draw_row.py"
    script.write_text(DRAW_ROW)
    environment = dict(os.environ, KLAYOUT_PATH=str(KIT_KLAYOUT), HOME=str(folder))
    return subprocess.run(
        [_klayout(), "-zz", "-rd", f"root={ROOT}", "-rd", f"row_file={row_file}",
         "-r", str(script)],
        capture_output=True, text=True, env=environment, timeout=300, check=False)


def _row(name):
    return json.loads(CASE.read_text())["rows"][name]


@pytest.fixture(scope="module")
def blocks(tmp_path_factory):
    drawn = {}
    for name in ("cascode_n", "trim_n"):
        row = _row(name)
        result = _draw(row, tmp_path_factory.mktemp(name))
        assert result.returncode == 0, result.stderr
        drawn[name] = (row, json.loads(result.stdout.strip().splitlines()[-1]))
    return drawn


@pytest.fixture(params=["cascode_n", "trim_n"])
def drawn(request, blocks):
    return blocks[request.param]


def _stubs_over(block, span):
    left, right = span
    return [stub for stub in block["stubs"] if left <= stub[1] <= right]


# ============================================================================
# Drawn rows
# ============================================================================

def test_every_device_is_drawn_in_order(drawn):
    row, block = drawn
    assert block["devices"] == [device["name"] for device in row["devices"]]
    assert len(block["spans"]) == len(row["devices"])


def test_stubs_end_on_the_outline(drawn):
    _, block = drawn
    assert block["stubs"]
    assert all(block["ends"])
    for _, x, side, width in block["stubs"]:
        assert side in ("top", "bottom")
        assert width == STUB_WIDTH
        assert 0 < x - width // 2 and x + width // 2 < block["width"]


def test_stubs_keep_the_pitch(drawn):
    _, block = drawn
    for side in ("top", "bottom"):
        places = sorted(x for _, x, stub_side, _ in block["stubs"] if stub_side == side)
        assert all(right - left >= STUB_PITCH for left, right in zip(places, places[1:]))


def test_other_shapes_keep_inside(drawn):
    _, block = drawn
    left, bottom, right, top = block["others"]
    assert left >= EDGE_CLEAR and bottom >= EDGE_CLEAR
    assert right <= block["width"] - EDGE_CLEAR and top <= block["height"] - EDGE_CLEAR
    assert block["upper"] == 0


def test_dummies_carry_no_stubs(drawn):
    row, block = drawn
    rail = RAILS[row["kind"]]
    dummies = 0
    for device, span in zip(row["devices"], block["spans"]):
        if set(device["nets"].values()) == {rail}:
            dummies += 1
            assert _stubs_over(block, span) == []
    assert dummies == 2


def test_rail_leaves_on_both_sides(drawn):
    row, block = drawn
    rail = RAILS[row["kind"]]
    sides = {side for net, _, side, _ in block["stubs"] if net == rail}
    assert sides == {"top", "bottom"}


def test_terminals_get_their_stubs(drawn):
    row, block = drawn
    for device, span in zip(row["devices"], block["spans"]):
        fingers = int(device["ng"])
        if set(device["nets"].values()) == {RAILS[row["kind"]]}:
            continue
        over = _stubs_over(block, span)
        drains = [net for net, _, side, _ in sorted(over, key=lambda stub: stub[1])
                  if side == "top"]
        gates = [net for net, _, side, _ in over if side == "bottom"]
        nets = device["nets"]
        assert drains == [nets["s"] if index % 2 == 0 else nets["d"]
                          for index in range(fingers + 1)]
        assert gates == [nets["g"]]


def test_four_finger_device_has_five_drain_source_stubs(blocks):
    row, block = blocks["trim_n"]
    device = row["devices"][1]
    assert device["ng"] == "4"
    over = _stubs_over(block, block["spans"][1])
    assert len([stub for stub in over if stub[2] == "top"]) == 5
    assert len([stub for stub in over if stub[2] == "bottom"]) == 1


# ============================================================================
# Refused input
# ============================================================================

def test_unknown_kind_fails(tmp_path):
    row = _row("cascode_n")
    row["kind"] = "q"
    result = _draw(row, tmp_path)
    assert result.returncode != 0
    assert "kind 'q'" in result.stderr


def test_missing_gate_net_fails(tmp_path):
    row = _row("cascode_n")
    del row["devices"][2]["nets"]["g"]
    result = _draw(row, tmp_path)
    assert result.returncode != 0
    assert "MCA_0: no 'g' net" in result.stderr
