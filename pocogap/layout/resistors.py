# ----------------------------------------------------------------------------
# resistors.py   rows of rppd unit sections as blocks
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

from pocogap.design import pcell_length
from pocogap.layout.block import BOTTOM, EDGE_CLEAR, STUB_WIDTH, TOP, Block, Stub
from pocogap.layout.canvas import (
    METAL1, METAL2, SALBLOCK, UNIT_GAP, VIA, VIA1, Canvas, DrawError, boxes_of, half,
    shapes_of,
)
from pocogap.layout.description import RESISTOR_DEVICE


def unit_cell(layout, width, length, bends):
    """The rppd unit PCell and its heads: (cell, bottom head, top head, SalBlock box)."""
    canvas_layout = layout
    cell = canvas_layout.create_cell(RESISTOR_DEVICE, "SG13_dev",
                                     {"w": pcell_length(width * 1e-9),
                                      "l": pcell_length(length * 1e-9), "b": bends})
    if cell is None:
        raise DrawError("rppd PCell of SG13_dev is missing")
    heads = boxes_of(cell, (METAL1[0], 2))
    if len(heads) != 2:
        raise DrawError("rppd PCell does not show two Metal1 end pins")
    salblock = shapes_of(cell, SALBLOCK).bbox()
    return cell, heads[0], heads[1], (salblock.left, salblock.right)


def draw_resistor_row(layout, name, unit, units, shift=0):
    """A row of unit sections, each [name, bottom net, top net], left to right.

    Every head gets a Metal2 stub to its edge of the block; shift moves the
    row right, so that two rows facing one channel can keep their stubs apart.
    """
    cell, bottom_head, top_head, (left, right) = unit
    canvas = Canvas(layout, name)
    pitch = right - left + UNIT_GAP
    outline = cell.bbox()
    x0 = EDGE_CLEAR - outline.left + shift
    y0 = EDGE_CLEAR - outline.bottom
    width = x0 + (len(units) - 1) * pitch + outline.right + EDGE_CLEAR
    height = y0 + outline.top + EDGE_CLEAR

    stubs = []
    for index, entry in enumerate(units):
        if len(entry) != 3:
            raise DrawError(f"{name}: unit entry {entry!r} is not [name, bottom, top]")
        _, low_net, high_net = entry
        x = x0 + index * pitch
        canvas.place(cell, x, y0)
        middle = x + half(bottom_head[0] + bottom_head[2])
        low = y0 + half(bottom_head[1] + bottom_head[3])
        high = y0 + half(top_head[1] + top_head[3])
        canvas.square(VIA1, middle, low, VIA)
        canvas.square(VIA1, middle, high, VIA)
        canvas.box(METAL2, middle - half(STUB_WIDTH), 0, middle + half(STUB_WIDTH),
                   low + half(VIA) + 5)
        canvas.box(METAL2, middle - half(STUB_WIDTH), high - half(VIA) - 5,
                   middle + half(STUB_WIDTH), height)
        stubs += [Stub(low_net, middle, BOTTOM), Stub(high_net, middle, TOP)]
    return Block(cell=canvas.top, width=width, height=height, stubs=stubs,
                 devices=[entry[0] for entry in units])
