# ----------------------------------------------------------------------------
# resistors.py   rows of rppd unit sections as blocks
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

from pocogap.design import pcell_length
from pocogap.layout.block import BOTTOM, EDGE_CLEAR, STUB_WIDTH, TOP, Block, Stub
from pocogap.layout.canvas import LIBRARY, METAL2, UNIT_GAP, VIA, VIA1, Canvas, DrawError, half
from pocogap.layout.core import Unit
from pocogap.layout.description import RESISTOR_DEVICE


def unit_cell(layout, width, length, bends):
    """The rppd unit PCell, the same variant that the core draws, and its outline."""
    cell = layout.create_cell(RESISTOR_DEVICE, LIBRARY,
                              {"w": pcell_length(width * 1e-9),
                               "l": pcell_length(length * 1e-9), "b": bends})
    if cell is None:
        raise DrawError(f"rppd PCell of {LIBRARY} is missing")
    return cell, Unit(cell)


def draw_resistor_row(layout, name, unit, units, shift=0):
    """A row of unit sections, each [name, bottom net, top net], left to right.

    Every head gets a Metal2 stub to its edge of the block; shift moves the
    row right, so that two rows facing one channel can keep their stubs apart.
    """
    cell, outline_of = unit
    bottom_head, top_head = outline_of.heads[BOTTOM], outline_of.heads[TOP]
    canvas = Canvas(layout, name)
    pitch = outline_of.right - outline_of.left + UNIT_GAP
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
