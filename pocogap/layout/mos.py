# ----------------------------------------------------------------------------
# mos.py   one row of pmosHV or nmosHV devices as a block
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

from pocogap.layout.block import BOTTOM, EDGE_CLEAR, STUB_WIDTH, TOP, Block, Stub, check_stubs
from pocogap.layout.canvas import (
    ACTIV, CONT, PSD, METAL1, VIA1, METAL2, CONT_SIZE, CONT_PITCH, VIA, Canvas,
    DrawError, half, shapes_of, snap,
)

NWELL       = (31, 0)
THICK_OXIDE = (44, 0)
GATPOLY     = (5, 0)

KINDS = {"p": ("pmosHV", "VDD"), "n": ("nmosHV", "VSS")}
TERMINALS = ("d", "g", "s")

# ============================================================================
# Rules and pitches (nm)
# ============================================================================

DEVICE_GAP   = 300     # Activ to Activ of neighbours, set by the S/D stub pitch
SIDE_GAP     = 400     # ring Activ to the first and last device Activ
DRAIN_SIDE   = 500     # device Activ top to ring Activ, pSD.j1 for n rows
GATE_SIDE    = 810     # ring Activ to device Activ bottom, across the gate pads
RING_WIDTH   = 600     # tie Activ of the ring
RING_METAL   = 400
RING_PSD     = 100     # pSD beyond the p+ tie Activ
NWELL_OVER   = 620     # NW.e1, n+ tie inside ThickGateOx
NWELL_CLEAR  = 900     # NWell to outline, half of NW.b1
OXIDE_OVER   = 270     # TGO.a
CONT_SPACE   = 180     # Cnt.b

# gate pad under the fingers, offsets from the Activ bottom
BAR_TOP      = -180    # Gat.c end cap of the PCell fingers
BAR_BOTTOM   = -530
PAD_MIDDLE   = -380    # contact and Via1 centre, Cnt.e keeps 0.14 to Activ
PAD_METAL    = 260     # Metal1 strip height, 0.25 below the S/D Metal1
POLY_OVER    = 70      # Cnt.d
PAD_PSD      = 100     # pSD beyond the bar in p rows
PSD_SIDE     = 180     # pSD.c, as the pmosHV PCell draws it
PSD_END      = 400     # pSD.i1, as the pmosHV PCell draws it

# S/D landing at the top of each column
LANDING      = 210     # Via1 with the V1.c enclosure
LANDING_HIGH = 290     # Via1 with the V1.c1 end cap
GATE_STRAP   = 300     # Metal1 from a rail gate pad to the ring
VIA_END      = 50      # M2.c1 end cap of a stub beyond its Via1

# ============================================================================
# Device outline read from the PCell
# ============================================================================

class Transistor:
    def __init__(self, cell, fingers):
        activ = shapes_of(cell, ACTIV).bbox()
        self.width = activ.right - activ.left
        self.height = activ.top - activ.bottom
        if (activ.left, activ.bottom) != (0, 0):
            raise DrawError(f"{cell.name}: Activ does not start at the PCell origin")
        columns = [polygon.bbox() for polygon in shapes_of(cell, METAL1).each_merged()]
        self.columns = sorted(half(box.left + box.right) for box in columns)
        fingers_found = [polygon.bbox() for polygon in shapes_of(cell, GATPOLY).each_merged()]
        gates = sorted((box.left, box.right) for box in fingers_found)
        if len(self.columns) != fingers + 1 or len(gates) != fingers:
            raise DrawError(f"{cell.name}: expected {fingers} gate fingers and "
                            f"{fingers + 1} S/D columns, found {len(gates)} and "
                            f"{len(self.columns)}")
        self.bar = (gates[0][0], gates[-1][1])
        self.gate = snap((self.bar[0] + self.bar[1]) / 2)


# ============================================================================
# Input checks
# ============================================================================

def _device(device, index):
    where = f"device {index}"
    if not isinstance(device, dict):
        raise DrawError(f"{where} is not a mapping")
    name = device.get("name")
    if not isinstance(name, str) or not name:
        raise DrawError(f"{where} has no name")
    params = {}
    for key in ("w", "l", "ng"):
        value = device.get(key, "1" if key == "ng" else None)
        if not isinstance(value, str) or not value:
            raise DrawError(f"{name}: no PCell string for '{key}'")
        params[key] = value
    try:
        fingers = int(params["ng"])
    except ValueError:
        raise DrawError(f"{name}: ng {params['ng']!r} is not a whole number") from None
    if fingers < 1:
        raise DrawError(f"{name}: ng must be at least 1")
    nets = device.get("nets")
    if not isinstance(nets, dict):
        raise DrawError(f"{name}: no nets")
    for terminal in TERMINALS:
        if not isinstance(nets.get(terminal), str) or not nets[terminal]:
            raise DrawError(f"{name}: no '{terminal}' net")
    return name, params, fingers, {terminal: nets[terminal] for terminal in TERMINALS}


def _spread(low, high, pitch, space):
    """Centres from low to high at most pitch apart, both ends included."""
    if high <= low:
        return [half(low + high)]
    places = list(range(low, high, pitch))
    if high - places[-1] >= space:
        places.append(high)
    else:
        places[-1] = high
    return places


# ============================================================================
# Row
# ============================================================================

def draw_mos_row(layout, name, kind, devices):
    """kind "p" (pmosHV) or "n" (nmosHV); devices left to right, each a dict
    {"name": "MPA_0", "w": "5u", "l": "18u", "ng": "1",
     "nets": {"d": "XA", "g": "XA", "s": "VDD"}}.
    Returns block.Block(cell, width, height, stubs, devices=[names drawn])."""
    if kind not in KINDS:
        raise DrawError(f"{name}: kind {kind!r} is neither 'p' nor 'n'")
    if not devices:
        raise DrawError(f"{name}: no devices")
    pcell_name, rail = KINDS[kind]
    checked = [_device(device, index) for index, device in enumerate(devices)]

    canvas = Canvas(layout, name)
    parts = []
    for device_name, params, fingers, nets in checked:
        cell = canvas.pcell(pcell_name, params)
        parts.append((device_name, Transistor(cell, fingers), cell, nets))

    # The well keeps half of NW.b1 from the outline, more than EDGE_CLEAR,
    # because the deck sees two abutting wells as different nets until the
    # rails of both blocks are routed together.
    if kind == "p":
        margin = NWELL_CLEAR + NWELL_OVER
    else:
        margin = EDGE_CLEAR + OXIDE_OVER
    inner_left = margin + RING_WIDTH
    inner_bottom = margin + RING_WIDTH
    activ_y = inner_bottom + GATE_SIDE
    tallest = max(transistor.height for _, transistor, _, _ in parts)
    inner_top = activ_y + tallest + DRAIN_SIDE

    places = []
    x = inner_left + SIDE_GAP
    for part in parts:
        places.append(x)
        x += part[1].width + DEVICE_GAP
    inner_right = x - DEVICE_GAP + SIDE_GAP
    ring = (margin, margin, inner_right + RING_WIDTH, inner_top + RING_WIDTH)
    width = ring[2] + margin
    height = ring[3] + margin

    ring_bottom_middle = margin + half(RING_WIDTH)
    ring_top_middle = inner_top + half(RING_WIDTH)
    stubs = []

    def stub(net, x, via_y, side):
        canvas.square(VIA1, x, via_y, VIA)
        if side == TOP:
            canvas.box(METAL2, x - half(STUB_WIDTH), via_y - half(VIA) - VIA_END,
                       x + half(STUB_WIDTH), height)
        else:
            canvas.box(METAL2, x - half(STUB_WIDTH), 0,
                       x + half(STUB_WIDTH), via_y + half(VIA) + VIA_END)
        stubs.append(Stub(net, x, side))

    # devices, gate pads and S/D landings
    for (device_name, transistor, cell, nets), left in zip(parts, places):
        canvas.place(cell, left, activ_y)
        dummy = all(net == rail for net in nets.values())
        top = activ_y + transistor.height

        for index, column in enumerate(transistor.columns):
            x = left + column
            net = nets["s"] if index % 2 == 0 else nets["d"]
            canvas.box(METAL1, x - half(LANDING), top - LANDING_HIGH, x + half(LANDING), top)
            if net == rail:
                canvas.box(METAL1, x - half(LANDING), top - LANDING_HIGH,
                           x + half(LANDING), ring_top_middle)
            if not dummy:
                stub(net, x, top - half(LANDING_HIGH), TOP)

        bar_left, bar_right = left + transistor.bar[0], left + transistor.bar[1]
        pad_y = activ_y + PAD_MIDDLE
        canvas.box(GATPOLY, bar_left, activ_y + BAR_BOTTOM, bar_right, activ_y + BAR_TOP)
        canvas.box(METAL1, bar_left, pad_y - half(PAD_METAL), bar_right, pad_y + half(PAD_METAL))
        reach = POLY_OVER + half(CONT_SIZE)
        for x in _spread(bar_left + reach, bar_right - reach, CONT_PITCH,
                         CONT_SIZE + CONT_SPACE):
            canvas.square(CONT, snap(x), pad_y, CONT_SIZE)
        gate_x = left + transistor.gate
        if nets["g"] == rail:
            canvas.box(METAL1, gate_x - half(GATE_STRAP), ring_bottom_middle,
                       gate_x + half(GATE_STRAP), pad_y)
        if not dummy:
            stub(nets["g"], gate_x, pad_y, BOTTOM)

    if kind == "p":
        # the gate pads take pSD as well, so the bar is doped like the fingers
        canvas.box(PSD, places[0] - PSD_SIDE, activ_y + BAR_BOTTOM - PAD_PSD,
                   places[-1] + parts[-1][1].width + PSD_SIDE, activ_y + tallest + PSD_END)

    # tie ring
    left, bottom, right, top = ring
    sides = [(left, bottom, right, bottom + RING_WIDTH), (left, top - RING_WIDTH, right, top),
             (left, bottom, left + RING_WIDTH, top), (right - RING_WIDTH, bottom, right, top)]
    inset = half(RING_WIDTH - RING_METAL)
    for side in sides:
        canvas.box(ACTIV, *side)
        canvas.box(METAL1, side[0] + inset, side[1] + inset, side[2] - inset, side[3] - inset)
        if kind == "n":
            canvas.box(PSD, side[0] - RING_PSD, side[1] - RING_PSD,
                       side[2] + RING_PSD, side[3] + RING_PSD)

    corners_x = (left + half(RING_WIDTH), right - half(RING_WIDTH))
    corners_y = (bottom + half(RING_WIDTH), top - half(RING_WIDTH))
    space = CONT_SIZE + CONT_SPACE
    for y in corners_y:
        for x in _spread(corners_x[0], corners_x[1], CONT_PITCH, space):
            canvas.square(CONT, x, y, CONT_SIZE)
    for x in corners_x:
        for y in _spread(corners_y[0], corners_y[1], CONT_PITCH, space)[1:-1]:
            canvas.square(CONT, x, y, CONT_SIZE)

    # rail stubs from the ring corners
    for x in corners_x:
        stub(rail, x, corners_y[1], TOP)
        stub(rail, x, corners_y[0], BOTTOM)

    # wells and oxide
    canvas.box(THICK_OXIDE, left - OXIDE_OVER, bottom - OXIDE_OVER,
               right + OXIDE_OVER, top + OXIDE_OVER)
    if kind == "p":
        canvas.box(NWELL, left - NWELL_OVER, bottom - NWELL_OVER,
                   right + NWELL_OVER, top + NWELL_OVER)

    block = Block(canvas.top, width, height, sorted(stubs, key=lambda item: (item.side, item.x)),
                  devices=[part[0] for part in parts])
    try:
        check_stubs(block)
    except ValueError as error:
        raise DrawError(str(error)) from None
    return block
