# ----------------------------------------------------------------------------
# draw.py   layout and LEF of the matched core
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import pya

from pocogap.design import DesignError, pcell_length
from pocogap.layout.description import GRID, GROUND, TERMINALS, read_core
from pocogap.layout.lef import METAL_NAMES, lef_text
from pocogap.layout.routing import BOTTOM, TOP, resistor_terminals, track_levels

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

class Canvas:
    def __init__(self, name):
        self.layout = pya.Layout()
        self.layout.dbu = 0.001
        self.layout.technology_name = TECHNOLOGY
        self.top = self.layout.create_cell(name)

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


# ============================================================================
# Device outlines read from the PCells
# ============================================================================

class Npn:
    def __init__(self, cell):
        ring = shapes_of(cell, ACTIV).bbox()
        self.ring = (ring.left, ring.bottom, ring.right, ring.top)
        pins = boxes_of(cell, (METAL1[0], PIN))
        emitter = boxes_of(cell, METAL2)
        if len(pins) != 2 or len(emitter) != 1:
            raise DrawError("npn13G2 PCell pins differ from the expected C and B on "
                            "Metal1 and E on Metal2")
        self.base, self.collector = sorted(pins, key=lambda box: box[1])
        self.emitter = emitter[0]
        trans = shapes_of(cell, TRANS).bbox()
        self.hole = (trans.left, trans.bottom, trans.right, trans.top)
        self.pitch_x = self.ring[2] - self.ring[0] + DEVICE_GAP
        self.pitch_y = self.ring[3] - self.ring[1] + 2 * TIE_GAP + TIE_WIDTH

    def slots(self):
        """Track centres of each terminal kind, nearest to the pin first."""
        emitter_mid = half(self.emitter[1] + self.emitter[3])
        return {
            "C": [self.collector[3] + PIN_TRACK, self.collector[3] + PIN_TRACK + TRACK_PITCH],
            "E": [emitter_mid - E_TRACK, emitter_mid + E_TRACK],
            "B": [self.base[1] - PIN_TRACK, self.base[1] - PIN_TRACK - TRACK_PITCH],
        }


class Unit:
    def __init__(self, cell):
        heads = boxes_of(cell, (METAL1[0], PIN))
        if len(heads) != 2:
            raise DrawError("rppd PCell does not show two Metal1 end pins")
        self.heads = {BOTTOM: heads[0], TOP: heads[1]}
        salblock = shapes_of(cell, SALBLOCK).bbox()
        self.left, self.right = salblock.left, salblock.right


# ============================================================================
# Core
# ============================================================================

class CoreDrawing:
    def __init__(self, core):
        self.core = core
        self.canvas = Canvas(core.name)
        canvas = self.canvas

        self.npn_cell = canvas.pcell("npn13G2", core.hbt_params)
        self.unit_cell = canvas.pcell("rppd", {"w": pcell_length(core.width * 1e-9),
                                               "l": pcell_length(core.length * 1e-9),
                                               "b": core.bends})
        self.npn = Npn(self.npn_cell)
        self.unit = Unit(self.unit_cell)
        self.signals = [port for port in core.ports if port != GROUND]
        self.trunk_spans = {port: [] for port in self.signals}

        self.slot_of = self._assign_slots()
        self._place_floor()

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    def _assign_slots(self):
        slots = self.npn.slots()
        slot_of = {}
        for terminal in TERMINALS:
            nets = []
            for row in self.core.rows:
                for letter in row:
                    net = self.core.nets[letter][terminal]
                    if net != GROUND and net not in nets:
                        nets.append(net)
            nets.sort(key=self.core.ports.index)
            if len(nets) > len(slots[terminal]):
                raise DrawError(f"more than {len(slots[terminal])} nets on the "
                                f"{terminal} terminals of the array")
            for index, net in enumerate(nets):
                slot_of[(terminal, net)] = slots[terminal][index]
        return slot_of

    def _place_floor(self):
        npn, unit, core = self.npn, self.unit, self.core
        self.columns = len(core.rows[0])
        self.unit_pitch = unit.right - unit.left + UNIT_GAP

        # trunks over the left dummy column
        count = len(self.signals)
        self.trunk_x = {port: snap((index - (count - 1) / 2) * TRUNK_PITCH)
                        for index, port in enumerate(self.signals)}

        # resistor row centred under the array
        array_centre = half((self.columns - 1) * npn.pitch_x)
        row_width = (len(core.units) - 1) * self.unit_pitch + core.width
        self.unit_x0 = snap(array_centre - row_width / 2)

        # guard ring sides
        inner_left = min(npn.ring[0] - TIE_GAP,
                         self.unit_x0 + unit.left - ROW_MARGIN,
                         min(self.trunk_x.values()) - TRUNK)
        inner_right = max((self.columns - 1) * npn.pitch_x + npn.ring[2] + TIE_GAP,
                          self.unit_x0 + (len(core.units) - 1) * self.unit_pitch
                          + unit.right + ROW_MARGIN)
        self.ring_left = inner_left - TIE_WIDTH
        self.ring_right = inner_right + TIE_WIDTH

        # tie strip above each device row; row -1 is the one under the array
        self.strip_bottom = {row: row * npn.pitch_y + npn.ring[3] + TIE_GAP
                             for row in range(-1, len(core.rows))}

    def column_x(self, column):
        return column * self.npn.pitch_x

    def row_y(self, row):
        return row * self.npn.pitch_y

    # ------------------------------------------------------------------
    # HBT array
    # ------------------------------------------------------------------

    def draw_array(self):
        canvas, npn = self.canvas, self.npn
        collector_via = half(npn.collector[1] + npn.collector[3])
        base_via = half(npn.base[1] + npn.base[3])

        for row, letters in enumerate(self.core.rows):
            y = self.row_y(row)
            reach = {}
            for column, letter in enumerate(letters):
                x = self.column_x(column)
                canvas.place(self.npn_cell, x, y)
                nets = self.core.nets[letter]
                if all(nets[terminal] == GROUND for terminal in TERMINALS):
                    self._tie_dummy(x, y, row)
                    continue

                for terminal in TERMINALS:
                    net = nets[terminal]
                    track = y + self.slot_of[(terminal, net)]
                    reach[(track, net)] = max(reach.get((track, net), x), x)
                    if terminal == "E":
                        canvas.square(VIA2, x, track, VIA)
                        continue
                    pin = y + (collector_via if terminal == "C" else base_via)
                    canvas.stub(x, pin, track)

            for (track, net), right in sorted(reach.items()):
                self._track_to_trunk(net, track, right)

    def _tie_dummy(self, x, y, row):
        # C, B and E shorted in Metal1 and run up to the tie strip above
        strip_middle = self.strip_bottom[row] + half(TIE_WIDTH)
        self.canvas.box(METAL1, x - half(STRAP), y + self.npn.base[1], x + half(STRAP),
                        strip_middle)

    def _track_to_trunk(self, net, y, right):
        trunk = self.trunk_x[net]
        self.canvas.box(METAL3, trunk - TRACK_END, y - half(TRACK),
                        right + TRACK_END, y + half(TRACK))
        self.canvas.square(VIA3, trunk, y, VIA)
        self.trunk_spans[net].append(y)

    # ------------------------------------------------------------------
    # Resistor row
    # ------------------------------------------------------------------

    def draw_resistors(self):
        canvas, core, unit = self.canvas, self.core, self.unit
        terminals = resistor_terminals(core.units, core.strings)

        heads = {BOTTOM: {}, TOP: {}}
        for index, end, net in terminals:
            x = self.unit_x0 + index * self.unit_pitch + half(core.width)
            heads[end].setdefault(net, []).append(x)

        sides = (self.ring_left + half(TIE_WIDTH), self.ring_right - half(TIE_WIDTH))
        spans, levels = {}, {}
        for end in (BOTTOM, TOP):
            spans[end] = {}
            for net, places in heads[end].items():
                if net == GROUND:
                    middle = (min(places) + max(places)) / 2
                    target = min(sides, key=lambda side: abs(side - middle))
                elif net in self.trunk_x:
                    target = self.trunk_x[net]
                else:
                    target = places[0]
                spans[end][net] = (min(places + [target]) - TRACK_END,
                                   max(places + [target]) + TRACK_END, target)
            levels[end] = track_levels(
                {net: span[:2] for net, span in spans[end].items()}, TRACK_PITCH - TRACK)

        # units sit as high as the tracks above them allow
        top_levels = max(levels[TOP].values()) + 1
        separator = self.strip_bottom[-1]
        top_head = unit.heads[TOP][3]
        self.unit_y = (separator - TRACK_TIE - half(TRACK) - (top_levels - 1) * TRACK_PITCH
                       - HEAD_TRACK - top_head)
        bottom_levels = max(levels[BOTTOM].values()) + 1
        lowest = (self.unit_y + unit.heads[BOTTOM][1] - HEAD_TRACK
                  - (bottom_levels - 1) * TRACK_PITCH - half(TRACK))
        self.ring_bottom = lowest - TRACK_TIE - TIE_WIDTH

        for index in range(len(core.units)):
            canvas.place(self.unit_cell, self.unit_x0 + index * self.unit_pitch, self.unit_y)

        for end in (BOTTOM, TOP):
            head = unit.heads[end]
            head_y = self.unit_y + half(head[1] + head[3])
            sign = 1 if end == TOP else -1
            edge = self.unit_y + (head[3] if end == TOP else head[1])
            for net, (left, right, target) in sorted(spans[end].items()):
                track = edge + sign * (HEAD_TRACK + levels[end][net] * TRACK_PITCH)
                canvas.box(METAL3, left, track - half(TRACK), right, track + half(TRACK))
                for x in heads[end][net]:
                    canvas.stub(x, head_y, track)
                if net == GROUND:
                    canvas.via(METAL2, VIA2, METAL3, target, track, PAD)
                    canvas.via(METAL1, VIA1, METAL2, target, track)
                elif net in self.trunk_x:
                    canvas.square(VIA3, target, track, VIA)
                    self.trunk_spans[net].append(track)

    # ------------------------------------------------------------------
    # Ties, guard ring and substrate implant
    # ------------------------------------------------------------------

    def draw_ties(self):
        canvas, npn = self.canvas, self.npn
        left, right = self.ring_left, self.ring_right
        runs = [self.ring_bottom] + [self.strip_bottom[row] for row in sorted(self.strip_bottom)]
        top = runs[-1] + TIE_WIDTH

        for bottom in runs:
            middle = bottom + half(TIE_WIDTH)
            canvas.box(ACTIV, left, bottom, right, bottom + TIE_WIDTH)
            canvas.box(METAL1, left, middle - half(TIE_METAL), right, middle + half(TIE_METAL))
            x = left + CONT_MARGIN
            while x <= right - CONT_MARGIN:
                canvas.square(CONT, x, middle, CONT_SIZE)
                x += CONT_PITCH

        for side in (left, right - TIE_WIDTH):
            middle = side + half(TIE_WIDTH)
            canvas.box(ACTIV, side, self.ring_bottom, side + TIE_WIDTH, top)
            canvas.box(METAL1, middle - half(TIE_METAL), self.ring_bottom,
                       middle + half(TIE_METAL), top)
            for lower, upper in zip(runs, runs[1:]):
                y = lower + TIE_WIDTH + CONT_MARGIN
                while y <= upper - CONT_MARGIN:
                    canvas.square(CONT, middle, y, CONT_SIZE)
                    y += CONT_PITCH

        # pSD fills the array between the device rings, so the rings, the
        # strips and the sides form one implant without narrow gaps
        region = pya.Region(pya.Box(left - PSD_OVER, runs[1] - PSD_OVER,
                                    right + PSD_OVER, top + PSD_OVER))
        for row in range(len(self.core.rows)):
            for column in range(self.columns):
                x, y = self.column_x(column), self.row_y(row)
                region -= pya.Region(pya.Box(x + npn.hole[0], y + npn.hole[1],
                                             x + npn.hole[2], y + npn.hole[3]))
        region += pya.Region(pya.Box(left - PSD_OVER, self.ring_bottom - PSD_OVER,
                                     right + PSD_OVER, self.ring_bottom + TIE_WIDTH + PSD_OVER))
        for side in (left, right - TIE_WIDTH):
            region += pya.Region(pya.Box(side - PSD_OVER, self.ring_bottom - PSD_OVER,
                                         side + TIE_WIDTH + PSD_OVER, top + PSD_OVER))
        self.canvas.top.shapes(self.canvas.layer(PSD)).insert(region.merged())

        self.ring = [(left, self.ring_bottom, right, self.ring_bottom + TIE_WIDTH),
                     (left, top - TIE_WIDTH, right, top),
                     (left, self.ring_bottom, left + TIE_WIDTH, top),
                     (right - TIE_WIDTH, self.ring_bottom, right, top)]

    # ------------------------------------------------------------------
    # Trunks, pins and labels
    # ------------------------------------------------------------------

    def draw_ports(self):
        canvas = self.canvas
        for port in self.signals:
            spans = self.trunk_spans[port]
            x = self.trunk_x[port]
            box = (x - half(TRUNK), min(spans) - half(TRACK) - TRUNK_END,
                   x + half(TRUNK), max(spans) + half(TRACK) + TRUNK_END)
            canvas.box(METAL4, *box)
            canvas.box((METAL4[0], PIN), *box)
            canvas.label((METAL4[0], LABEL), port, x, half(box[1] + box[3]))

        for left, bottom, right, top in self.ring:
            if right - left > top - bottom:
                middle = half(bottom + top)
                box = (left, middle - half(TIE_METAL), right, middle + half(TIE_METAL))
            else:
                middle = half(left + right)
                box = (middle - half(TIE_METAL), bottom, middle + half(TIE_METAL), top)
            canvas.box((METAL1[0], PIN), *box)
        bottom_pin = self.ring[0]
        canvas.label((METAL1[0], LABEL), GROUND, half(bottom_pin[0] + bottom_pin[2]),
                     half(bottom_pin[1] + bottom_pin[3]))

    def move_to_origin(self):
        box = self.canvas.top.bbox()
        if box.left % GRID or box.bottom % GRID:
            raise DrawError(f"cell corner ({box.left}, {box.bottom}) lies off the grid")
        self.canvas.top.transform(pya.Trans(-box.left, -box.bottom))

    def draw(self):
        self.draw_array()
        self.draw_resistors()
        self.draw_ties()
        self.draw_ports()
        self.move_to_origin()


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


# ============================================================================
# Main
# ============================================================================

def main(settings):
    for key in ("description", "gds", "lef"):
        if not settings.get(key):
            raise DrawError(f"no -rd {key}=... given")
    cell = settings.get("cell") or "brokaw_core"
    if pya.Library.library_by_name(LIBRARY) is None:
        raise DrawError(f"library {LIBRARY} is missing (set KLAYOUT_PATH to "
                        f"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")

    core = read_core(settings["description"], cell)
    drawing = CoreDrawing(core)
    drawing.draw()

    os.makedirs(os.path.dirname(os.path.abspath(settings["gds"])), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    drawing.canvas.layout.write(settings["gds"], options)
    write_lef(drawing.canvas.top, settings["lef"], core.ports)


try:
    main({key: globals().get(key) for key in ("description", "cell", "gds", "lef")})
except (DesignError, DrawError) as error:
    sys.stderr.write(f"draw.py: {error}\n")
    sys.exit(1)
