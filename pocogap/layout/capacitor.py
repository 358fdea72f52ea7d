# ----------------------------------------------------------------------------
# capacitor.py   MIM capacitor as a block
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

import pya

from pocogap.layout.block import BOTTOM, EDGE_CLEAR, STUB_WIDTH, TOP, Block, Stub
from pocogap.layout.canvas import (
    METAL2, METAL3, METAL4, VIA, VIA2, VIA3, Canvas, DrawError, half, shapes_of, snap,
)

METAL5    = (67, 0)
VIA4      = (66, 0)
TOPMETAL1 = (126, 0)
TOPVIA1   = (125, 0)
MIM       = (36, 0)

TAB        = 2000     # TopMetal1 and Metal5 tabs leaving the plates
TAB_LENGTH = 3000
TAB_OVERLAP = 3000    # TopMetal1 tab over the top plate
TOP_VIA    = 420
TOP_VIA_IN = 420      # TopMetal1 around TopVia1
PLATE_GAP  = 1200     # Metal5 pad of the top plate to the bottom plate
PAD        = 400      # landing of Via2 to Via4


def _stack(canvas, x, y, layers):
    # Via4 down to Via2, with a pad on every metal between
    for metal in layers:
        canvas.square(metal, x, y, PAD)
    for cut in (VIA4, VIA3, VIA2):
        canvas.square(cut, x, y, VIA)


def draw_capacitor(layout, name, params, nets, top_plate_down=False):
    """One cap_cmim; the top plate (plus) leaves at the top and the bottom plate
    at the bottom, or the other way round with the block turned by 180 degrees."""
    canvas = Canvas(layout, name)
    cap = canvas.pcell("cmim", params)
    mim = shapes_of(cap, MIM).bbox()
    plate = shapes_of(cap, METAL5).bbox()
    if mim.empty() or plate.empty():
        raise DrawError("cmim PCell shows no MIM or no Metal5 plate")

    centre = half(mim.left + mim.right)
    bottom = plate.bottom - TAB_LENGTH
    x0 = snap(EDGE_CLEAR - min(plate.left, centre - half(TAB)))
    y0 = snap(EDGE_CLEAR - bottom)
    canvas.place(cap, x0, y0)
    centre += x0

    # bottom plate: Metal5 tab down to a via stack
    low = plate.bottom + y0
    canvas.box(METAL5, centre - half(TAB), low - TAB_LENGTH, centre + half(TAB), low)
    low_via = low - TAB_LENGTH + half(PAD) + 100
    _stack(canvas, centre, low_via, (METAL4, METAL3, METAL2))

    # top plate: TopMetal1 tab over the plate edge, TopVia1 beyond the Metal5 plate
    high = plate.top + y0
    top_via = high + PLATE_GAP + half(TOP_VIA) + 100
    tab_top = top_via + half(TOP_VIA) + TOP_VIA_IN
    canvas.box(TOPMETAL1, centre - half(TAB), mim.top + y0 - TAB_OVERLAP, centre + half(TAB),
               tab_top)
    canvas.square(TOPVIA1, centre, top_via, TOP_VIA)
    canvas.box(METAL5, centre - half(TAB), top_via - half(TAB), centre + half(TAB),
               top_via + half(TAB))
    _stack(canvas, centre, top_via, (METAL4, METAL3, METAL2))

    width = snap(plate.right + x0 + EDGE_CLEAR)
    height = snap(tab_top + EDGE_CLEAR)
    width = max(width, snap(centre + half(TAB) + EDGE_CLEAR))

    # Metal2 stubs from the stacks to the edges
    canvas.box(METAL2, centre - half(STUB_WIDTH), 0, centre + half(STUB_WIDTH), low_via)
    canvas.box(METAL2, centre - half(STUB_WIDTH), top_via, centre + half(STUB_WIDTH), height)
    stubs = [Stub(nets["plus"], centre, TOP), Stub(nets["minus"], centre, BOTTOM)]
    if top_plate_down:
        canvas.top.transform(pya.Trans(pya.Trans.R180, width, height))
        stubs = [Stub(stub.net, width - stub.x, BOTTOM if stub.side == TOP else TOP)
                 for stub in stubs]
    return Block(cell=canvas.top, width=width, height=height, stubs=stubs, devices=[name])
