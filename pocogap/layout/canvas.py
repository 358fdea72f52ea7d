# ----------------------------------------------------------------------------
# canvas.py   layers, rules and drawing helpers of the layouts
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

import pya

from pocogap.layout.description import GRID

LIBRARY = "SG13_dev"
TECHNOLOGY = "sg13g2"

# ============================================================================
# Layers
# ============================================================================

ACTIV    = (1, 0)
CONT     = (6, 0)
PSD      = (14, 0)
TRANS    = (26, 0)
SALBLOCK = (28, 0)
METAL1   = (8, 0)
VIA1     = (19, 0)
METAL2   = (10, 0)
VIA2     = (29, 0)
METAL3   = (30, 0)
VIA3     = (49, 0)
METAL4   = (50, 0)
PIN      = 2
LABEL    = 25

# ============================================================================
# Rules and pitches (nm)
# ============================================================================

TIE_GAP      = 400     # device Activ to tie Activ
TIE_WIDTH    = 800     # Activ of the guard ring and the tie strips
TIE_METAL    = 600
PSD_OVER     = 100     # pSD beyond tie Activ
CONT_SIZE    = 160
CONT_PITCH   = 500
CONT_MARGIN  = 300     # tie Activ crossing to the first contact of a side
DEVICE_GAP   = 300     # Activ between npn13G2 rings
VIA          = 190
STUB         = 300     # Metal2 from a pin up or down to its track
STRAP        = 700     # Metal1 shorting a dummy's C, B and E
TRACK        = 300     # Metal3
TRACK_PITCH  = 600
TRACK_END    = 250     # track beyond its last via
TRUNK        = 800     # Metal4
TRUNK_PITCH  = 1200
TRUNK_END    = 250     # trunk beyond its last track
PAD          = 400     # Metal2 landing of a via stack
UNIT_GAP     = 800     # SalBlock to SalBlock of neighbouring rppd units
ROW_MARGIN   = 1500    # rppd SalBlock to the guard ring Activ
HEAD_TRACK   = 750     # rppd head to its first track, centre to centre
TRACK_TIE    = 600     # last track to tie Activ
PIN_TRACK    = 550     # C or B pin edge to its first track centre
E_TRACK      = 300     # E track centre off the emitter pad centre


def snap(value):
    return GRID * round(value / GRID)


def half(length):
    return snap(length / 2)


class DrawError(Exception):
    pass


# ============================================================================
# Canvas
# ============================================================================

def new_layout():
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = TECHNOLOGY
    return layout


class Canvas:
    def __init__(self, layout, name):
        self.layout = layout
        self.top = layout.create_cell(name)

    def layer(self, spec):
        return self.layout.layer(*spec)

    def box(self, spec, left, bottom, right, top):
        for value in (left, bottom, right, top):
            if value % GRID:
                raise DrawError(f"{value} nm lies off the {GRID} nm grid")
        if right <= left or top <= bottom:
            raise DrawError(f"empty box ({left}, {bottom}, {right}, {top})")
        self.top.shapes(self.layer(spec)).insert(pya.Box(left, bottom, right, top))

    def square(self, spec, x, y, size):
        self.box(spec, x - half(size), y - half(size), x + half(size), y + half(size))

    def label(self, spec, text, x, y):
        self.top.shapes(self.layer(spec)).insert(pya.Text(text, pya.Trans(x, y)))

    def pcell(self, name, params):
        cell = self.layout.create_cell(name, LIBRARY, params)
        if cell is None:
            raise DrawError(f"PCell {name} of library {LIBRARY} is missing "
                            f"(is KLAYOUT_PATH set to the kit's klayout folder?)")
        return cell

    def place(self, cell, x, y):
        self.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(x, y)))

    def stub(self, x, pin, track):
        # Metal2 from a Via1 at the pin to a Via2 on the track; the pin end
        # keeps only the 5 nm enclosure to stay clear of nearby Metal2
        if track > pin:
            low, high = pin - half(VIA) - 5, track + half(TRACK)
        else:
            low, high = track - half(TRACK), pin + half(VIA) + 5
        self.box(METAL2, x - half(STUB), low, x + half(STUB), high)
        self.square(VIA1, x, pin, VIA)
        self.square(VIA2, x, track, VIA)

    def via(self, lower, cut, upper, x, y, pad=None):
        if pad:
            self.square(lower, x, y, pad)
            self.square(upper, x, y, pad)
        self.square(cut, x, y, VIA)


def shapes_of(cell, spec):
    layout = cell.layout()
    return pya.Region(cell.begin_shapes_rec(layout.layer(*spec)))


def boxes_of(cell, spec):
    return sorted((box.left, box.bottom, box.right, box.top)
                  for box in (polygon.bbox() for polygon in shapes_of(cell, spec).each()))


