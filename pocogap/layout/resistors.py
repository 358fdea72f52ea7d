# ----------------------------------------------------------------------------
# resistors.py   rows of rppd unit sections as blocks
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

from pocogap.design import pcell_length
from pocogap.layout.block import BOTTOM, EDGE_CLEAR, STUB_WIDTH, TOP, Block, Stub
from pocogap.layout.canvas import (
    ACTIV, CONT, CONT_PITCH, CONT_SIZE, METAL1, METAL2, PSD, SALBLOCK, UNIT_GAP, VIA, VIA1,
    Canvas, DrawError, boxes_of, half, shapes_of, snap,
)
from pocogap.layout.description import GROUND, RESISTOR_DEVICE

RING_WIDTH = 600      # substrate tie Activ around the row
RING_METAL = 400
RING_PSD   = 100
RING_GAP   = 800      # unit outline (EXTBlock) to the ring's Activ, EXTB.c with its pSD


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

    # The substrate ring ties every unit's body to VSS close by; without it
    # the bodies met VSS only through the substrate, megohms away.
    ring_left = EDGE_CLEAR + RING_PSD
    ring_bottom = ring_left
    x0 = ring_left + RING_WIDTH + RING_GAP - outline.left + shift
    y0 = ring_bottom + RING_WIDTH + RING_GAP - outline.bottom
    ring_right = x0 + (len(units) - 1) * pitch + outline.right + RING_GAP + RING_WIDTH
    ring_top = y0 + outline.top + RING_GAP + RING_WIDTH
    width = ring_right + RING_PSD + EDGE_CLEAR
    height = ring_top + RING_PSD + EDGE_CLEAR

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

    stubs += _ring(canvas, ring_left, ring_bottom, ring_right, ring_top, height)
    return Block(cell=canvas.top, width=width, height=height, stubs=stubs,
                 devices=[entry[0] for entry in units])


def _ring(canvas, left, bottom, right, top, height):
    """p+ tie ring with contacts all round; VSS leaves at its four corners."""
    sides = [(left, bottom, right, bottom + RING_WIDTH), (left, top - RING_WIDTH, right, top),
             (left, bottom, left + RING_WIDTH, top), (right - RING_WIDTH, bottom, right, top)]
    inset = half(RING_WIDTH - RING_METAL)
    for side in sides:
        canvas.box(ACTIV, *side)
        canvas.box(PSD, side[0] - RING_PSD, side[1] - RING_PSD, side[2] + RING_PSD,
                   side[3] + RING_PSD)
        canvas.box(METAL1, side[0] + inset, side[1] + inset, side[2] - inset, side[3] - inset)
    columns = (left + half(RING_WIDTH), right - half(RING_WIDTH))
    rows = (bottom + half(RING_WIDTH), top - half(RING_WIDTH))
    for y in rows:
        for x in _spread(columns[0], columns[1]):
            canvas.square(CONT, x, y, CONT_SIZE)
    for x in columns:
        for y in _spread(rows[0], rows[1])[1:-1]:
            canvas.square(CONT, x, y, CONT_SIZE)

    stubs = []
    for x in columns:
        canvas.square(VIA1, x, rows[1], VIA)
        canvas.box(METAL2, x - half(STUB_WIDTH), rows[1] - half(VIA) - 5,
                   x + half(STUB_WIDTH), height)
        canvas.square(VIA1, x, rows[0], VIA)
        canvas.box(METAL2, x - half(STUB_WIDTH), 0, x + half(STUB_WIDTH),
                   rows[0] + half(VIA) + 5)
        stubs += [Stub(GROUND, x, TOP), Stub(GROUND, x, BOTTOM)]
    return stubs


def _spread(first, last):
    # contact centres from first to last at no more than CONT_PITCH
    count = max(1, -(-(last - first) // CONT_PITCH))
    return [first + snap((last - first) * index / count) for index in range(count + 1)]
