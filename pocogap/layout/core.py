# ----------------------------------------------------------------------------
# core.py   HBT array, core resistor row and ties of brokaw_core
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.

import pya

from pocogap.design import pcell_length
from pocogap.layout.canvas import (
    ACTIV, CONT, PSD, TRANS, SALBLOCK, METAL1, VIA1, METAL2, VIA2, METAL3,
    VIA3, METAL4, PIN, LABEL, TIE_GAP, TIE_WIDTH, TIE_METAL, PSD_OVER,
    CONT_SIZE, CONT_PITCH, CONT_MARGIN, DEVICE_GAP, VIA, STRAP, TRACK,
    TRACK_PITCH, TRACK_END, TRUNK, TRUNK_PITCH, TRUNK_END, PAD, UNIT_GAP,
    ROW_MARGIN, HEAD_TRACK, TRACK_TIE, PIN_TRACK, E_TRACK, Canvas,
    DrawError, boxes_of, half, shapes_of, snap,
)
from pocogap.layout.description import GRID, GROUND, TERMINALS
from pocogap.layout.routing import BOTTOM, TOP, resistor_terminals, track_levels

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
    def __init__(self, layout, core):
        self.core = core
        self.canvas = Canvas(layout, core.name)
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


