# ----------------------------------------------------------------------------
# abstract.py   LEF abstract read from the drawn shapes
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

import os

import pya

from pocogap.layout.canvas import LABEL, PIN, DrawError
from pocogap.layout.description import GRID, GROUND
from pocogap.layout.lef import METAL_NAMES, lef_text

# ============================================================================
# LEF from the placed shapes
# ============================================================================

def write_lef(top, path, ports):
    layout = top.layout()
    box = top.bbox()
    if box.left != 0 or box.bottom != 0 or box.right % GRID or box.top % GRID:
        raise DrawError(f"cell outline {box} does not start at 0 0 on the grid")
    size = (box.right, box.top)

    # a port's pin shapes are the datatype-2 boxes joined to its label
    pin_boxes = {}
    pins = []
    for port in ports:
        shapes = {}
        for (layer, _), name in METAL_NAMES.items():
            marks = pya.Region([pya.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)
                                for text in (shape.text for shape in
                                             top.shapes(layout.layer(layer, LABEL)).each()
                                             if shape.is_text())
                                if text.string == port])
            if marks.is_empty():
                continue
            raw = pya.Region(top.shapes(layout.layer(layer, PIN)))
            raw.merged_semantics = False
            joined = raw.merged().interacting(marks)
            if joined.is_empty():
                raise DrawError(f"label {port} lies on no {name} pin shape")
            found = raw.interacting(joined)
            pin_boxes.setdefault(name, pya.Region())
            pin_boxes[name] += found
            shapes[name] = sorted((box.left, box.bottom, box.right, box.top)
                                  for box in (polygon.bbox() for polygon in found.each()))
        if not shapes:
            raise DrawError(f"port {port} has no label on metal")
        pins.append((port, shapes))

    obstructions = {}
    for (layer, datatype), name in METAL_NAMES.items():
        metal = pya.Region(top.begin_shapes_rec(layout.layer(layer, datatype)))
        if metal.is_empty():
            continue
        cover = pya.Region(metal.bbox()) - pin_boxes.get(name, pya.Region())
        obstructions[name] = _boxes(cover)

    text = lef_text(top.name, size, pins, obstructions, ground=GROUND)
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    with open(path, "w", encoding="ascii") as handle:
        handle.write(text)


def _boxes(region):
    pieces = region.merged().decompose_trapezoids_to_region(pya.Polygon.TD_htrapezoids)
    pieces.merged_semantics = False
    boxes = []
    for polygon in pieces.each():
        if not polygon.is_box():
            raise DrawError("a LEF shape is not a rectangle")
        box = polygon.bbox()
        boxes.append((box.left, box.bottom, box.right, box.top))
    return sorted(boxes)


