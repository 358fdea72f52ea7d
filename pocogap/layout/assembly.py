# ----------------------------------------------------------------------------
# assembly.py   floorplan, channels, ring and pins of the reference
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library and pya.
#
# The blocks sit on shelves. Left of the core, the resistor rows and the
# trim switches form a column with channels of their own; above the core,
# the MOS rows and the capacitor share full-width shelves. Every net runs in
# a channel on Metal3 tracks, fed by Metal2 (or the core's Metal4) stubs, and
# a net that spans channels or leaves the cell climbs a Metal4 riser in the
# strip between the column and the core. The ports sit on the risers' top
# ends, at the cell's top edge.

import pya

from pocogap.layout.block import STUB_WIDTH, TOP, Block, Stub, check_stubs
from pocogap.layout.canvas import (
    ACTIV, CONT, CONT_MARGIN, CONT_PITCH, CONT_SIZE, LABEL, METAL1, METAL2, METAL3, METAL4,
    PIN, PSD, PSD_OVER, TIE_METAL, TIE_WIDTH, TRACK, TRACK_END, TRACK_PITCH, UNIT_GAP, VIA,
    VIA1, VIA2, VIA3, Canvas, DrawError, half,
)
from pocogap.layout.capacitor import draw_capacitor
from pocogap.layout.description import GRID, GROUND
from pocogap.layout.resistors import draw_resistor_row, unit_cell
from pocogap.layout.routing import band_of, channel_levels, stub_clashes

CHANNEL_MARGIN = 900     # block edge to the nearest track centre
BLOCK_GAP      = 2000    # blocks side by side on a shelf
STRIP_GAP      = 1500    # column or core to the riser strip
RISER          = 800     # Metal4
RISER_PITCH    = 1400
RISER_END      = 250
RING_GAP       = 1000    # content to the guard ring's Activ
CORE_STRAP     = 2000    # Metal1 joining the core's ring to the cell's
PORT_PIN       = 2000    # length of a port's pin shape at the top edge
PAD            = 400
NUDGE          = 600
NEAR           = 600     # stubs of one net closer than this share a via
NUDGES         = 40

# Shelves above the core, bottom first. Cc sits at the right end of its
# shelf, clear of the riser strip, and the collector capacitor beside the
# cascodes turns its top plate (CA) down to the channel that carries CA.
COLUMN = ("nmos_trim", "trim", "divider_0", "divider_1")
SHELVES = (("nmos_cascode", "CCA", "nmos_sink", "pmos_output", "CC"),
           ("nmos_startup", "pmos_mirror"))
RIGHT = "CC"
TOP_PLATE_DOWN = ("CCA",)
HALF_PITCH_ROWS = ("divider_0",)


class Clash(DrawError):
    def __init__(self, message, block):
        super().__init__(message)
        self.block = block


class Placed:
    def __init__(self, block, x=0, y=0):
        self.block = block
        self.x = x
        self.y = y

    @property
    def top(self):
        return self.y + self.block.height

    @property
    def right(self):
        return self.x + self.block.width


class Channel:
    def __init__(self, name):
        self.name = name
        self.entries = []        # (net, x, side, layer, block name, stub)
        self.bottom = None
        self.levels = {}
        self.spans = {}

    def height(self):
        count = max(self.levels.values()) + 1 if self.levels else 0
        return 2 * CHANNEL_MARGIN + max(count - 1, 0) * TRACK_PITCH

    def track_y(self, net):
        return self.bottom + CHANNEL_MARGIN + self.levels[net] * TRACK_PITCH


# ============================================================================
# Drawing
# ============================================================================

class ReferenceDrawing:
    def __init__(self, layout, reference, core_cell, draw_mos_row):
        self.reference = reference
        self.canvas = Canvas(layout, reference.name)
        self.layout = layout
        self.core_cell = core_cell

        self.blocks = {}
        for name, kind, devices in reference.mos_rows:
            self.blocks[name] = draw_mos_row(layout, f"{reference.name}_{name}", kind, devices)
        unit = unit_cell(layout, reference.width, reference.length, reference.bends)
        pitch = unit[1].right - unit[1].left + UNIT_GAP
        for name, units in reference.resistor_rows:
            shift = half(pitch) if name in HALF_PITCH_ROWS else 0
            self.blocks[name] = draw_resistor_row(layout, f"{reference.name}_{name}", unit,
                                                  units, shift)
        for capacitor in reference.capacitors:
            name = capacitor["name"]
            self.blocks[name] = draw_capacitor(layout, f"{reference.name}_{name}",
                                               capacitor["params"], capacitor["nets"],
                                               top_plate_down=name in TOP_PLATE_DOWN)
        self.blocks["CORE"] = self._core_block()
        for block in self.blocks.values():
            check_stubs(block)

        wanted = set(COLUMN) | {name for shelf in SHELVES for name in shelf} | {"CORE"}
        if set(self.blocks) != wanted:
            raise DrawError(f"blocks {sorted(set(self.blocks) ^ wanted)} have no place "
                            f"in the floorplan")
        self.placed = {name: Placed(block) for name, block in self.blocks.items()}

    # ------------------------------------------------------------------
    # Core as a block
    # ------------------------------------------------------------------

    def _core_block(self):
        # The core's ports are Metal4 trunks; each one that the cell uses
        # climbs out of the core's top edge into the channel above.
        box = self.core_cell.bbox()
        if box.left != 0 or box.bottom != 0:
            raise DrawError("the core cell does not start at 0 0")
        pins = pya.Region(self.core_cell.shapes(self.layout.layer(METAL4[0], PIN)))
        self.core_reach = {}
        stubs = []
        used = self._nets_outside_core()
        for shape in self.core_cell.shapes(self.layout.layer(METAL4[0], LABEL)).each():
            if not shape.is_text():
                continue
            port = shape.text.string
            net = self.reference.core_nets.get(port)
            if net is None:
                raise DrawError(f"core label {port} is no port of the core instance")
            if net not in used:
                continue
            spot = pya.Region(pya.Box(shape.text.x - 1, shape.text.y - 1,
                                      shape.text.x + 1, shape.text.y + 1))
            trunk = pins.interacting(spot).bbox()
            stubs.append(Stub(net, half(trunk.left + trunk.right), TOP,
                              width=trunk.width(), layer="Metal4"))
            self.core_reach[net] = trunk.top
        return Block(cell=self.core_cell, width=box.right, height=box.top, stubs=stubs,
                     devices=[self.core_cell.name])

    def _nets_outside_core(self):
        nets = set(self.reference.ports)
        for _, _, devices in self.reference.mos_rows:
            for device in devices:
                nets.update(device["nets"].values())
        for _, units in self.reference.resistor_rows:
            for unit in units:
                nets.update(unit[1:])
        for capacitor in self.reference.capacitors:
            nets.update(capacitor["nets"].values())
        return nets

    # ------------------------------------------------------------------
    # Channels
    # ------------------------------------------------------------------

    def _channels(self):
        # L0 under the column, L1 to L3 between its rows, C0 above the core
        # and the column, then one channel above every shelf
        names = [f"L{index}" for index in range(len(COLUMN))]
        names += [f"C{index}" for index in range(len(SHELVES) + 1)]
        channels = {name: Channel(name) for name in names}
        above, below = {}, {}
        for index, name in enumerate(COLUMN):
            below[name] = f"L{index}"
            above[name] = f"L{index + 1}" if index + 1 < len(COLUMN) else "C0"
        above["CORE"] = "C0"
        for index, shelf in enumerate(SHELVES):
            for name in shelf:
                below[name] = f"C{index}"
                above[name] = f"C{index + 1}"
        self.channel_above_block = above
        self.channel_below_block = below
        return channels

    def _gather(self, channels):
        for name, placed in self.placed.items():
            for stub in placed.block.stubs:
                x = placed.x + stub.x
                if stub.side == TOP:
                    channel = channels[self.channel_above_block[name]]
                    channel.entries.append((stub.net, x, "below", stub.layer, name, stub))
                else:
                    channel = channels[self.channel_below_block[name]]
                    channel.entries.append((stub.net, x, "above", stub.layer, name, stub))

    def _risers(self, channels):
        # ports first, then every net that spans channels
        seen = {}
        for channel in channels.values():
            for entry in channel.entries:
                seen.setdefault(entry[0], set()).add(channel.name)
        for port in self.reference.ports:
            if port not in seen:
                raise DrawError(f"port {port} reaches no block")
        nets = [port for port in self.reference.ports]
        nets += sorted(net for net, where in seen.items()
                       if len(where) > 1 and net not in nets)
        return nets

    # ------------------------------------------------------------------
    # Floorplan
    # ------------------------------------------------------------------

    def place(self):
        # a block whose stubs meet those of the block below moves right by
        # one stub pitch, and the floorplan starts again
        self.nudge = {name: 0 for name in self.blocks}
        for _ in range(NUDGES):
            try:
                return self._place()
            except Clash as clash:
                self.nudge[clash.block] += NUDGE
        raise DrawError(f"stubs still meet after {NUDGES} moves: {clash}")

    def _place(self):
        channels = self._channels()
        left = TIE_WIDTH + RING_GAP
        bottom = TIE_WIDTH + RING_GAP

        # horizontal: column, strip, core
        for name in COLUMN:
            self.placed[name].x = left + self.nudge[name]
        column_width = max(self.blocks[name].width + self.nudge[name] for name in COLUMN)
        self._gather_shelves_x(left)
        self._gather(channels)
        riser_nets = self._risers(channels)
        strip_left = left + column_width + STRIP_GAP
        self.riser_x = {net: strip_left + half(RISER) + index * RISER_PITCH
                        for index, net in enumerate(riser_nets)}
        strip_right = strip_left + len(riser_nets) * RISER_PITCH
        self.placed["CORE"].x = strip_right + STRIP_GAP
        self.content_right = max(self.placed["CORE"].right,
                                 max(self.placed[name].right for shelf in SHELVES
                                     for name in shelf if name != RIGHT))
        cap = self.placed[RIGHT]
        cap.x = max(self.content_right - cap.block.width,
                    strip_right + STRIP_GAP) + self.nudge[RIGHT]
        self.content_right = max(self.content_right, cap.right)
        self._shelf_overlaps()

        # the core's stubs and every other entry now have their x
        for channel in channels.values():
            channel.entries = []
        self._gather(channels)
        for channel in channels.values():
            self._levels(channel)

        # vertical: the column bottom up, the core at the bottom, shelves
        y = bottom
        for index, name in enumerate(COLUMN):
            channels[f"L{index}"].bottom = y
            y += channels[f"L{index}"].height()
            self.placed[name].y = y
            y += self.blocks[name].height
        self.placed["CORE"].y = bottom
        y = max(y, self.placed["CORE"].top)
        for index, shelf in enumerate(SHELVES):
            channels[f"C{index}"].bottom = y
            y += channels[f"C{index}"].height()
            for name in shelf:
                self.placed[name].y = y
            y += max(self.blocks[name].height for name in shelf)
        channels[f"C{len(SHELVES)}"].bottom = y
        y += channels[f"C{len(SHELVES)}"].height()
        self.content_top = y
        self.channels = channels

    def _gather_shelves_x(self, left):
        for shelf in SHELVES:
            x = left
            for name in shelf:
                if name == RIGHT:
                    continue
                x += self.nudge[name]
                self.placed[name].x = x
                x += self.blocks[name].width + BLOCK_GAP

    def _shelf_overlaps(self):
        for shelf in SHELVES:
            spans = sorted((self.placed[name].x, self.placed[name].right, name)
                           for name in shelf)
            for first, second in zip(spans, spans[1:]):
                if second[0] < first[1] + BLOCK_GAP:
                    raise DrawError(f"{first[2]} and {second[2]} overlap on their shelf")

    def _levels(self, channel):
        xs, sides = {}, {}
        for net, x, side, *_ in channel.entries:
            xs.setdefault(net, []).append(x)
            sides.setdefault(net, set()).add(side)
        for net in xs:
            if net in self.riser_x:
                xs[net].append(self.riser_x[net])
        spans = {net: (min(places) - TRACK_END - half(TRACK), max(places) + TRACK_END
                       + half(TRACK)) for net, places in xs.items()}
        bands = {net: band_of(sides[net]) for net in xs}
        channel.spans = spans
        channel.levels = channel_levels(spans, bands, TRACK_PITCH - TRACK)
        stubs = [(net, x, side) for net, x, side, layer, *_ in channel.entries
                 if layer == "Metal2"]
        clashes = stub_clashes(stubs, channel.levels, STUB_WIDTH + 300)
        if clashes:
            low, high = clashes[0]
            upper = next(name for net, x, side, layer, name, _ in channel.entries
                         if (net, x, side) == high)
            raise Clash(f"channel {channel.name}: the stub of {low[0]} at {low[1]} nm "
                        f"meets the stub of {high[0]} at {high[1]} nm", upper)

    # ------------------------------------------------------------------
    # Routing
    # ------------------------------------------------------------------

    def route(self):
        canvas = self.canvas
        track_ys = {}
        for channel in self.channels.values():
            for net, (left, right) in sorted(channel.spans.items()):
                y = channel.track_y(net)
                canvas.box(METAL3, left + half(TRACK), y - half(TRACK),
                           right - half(TRACK), y + half(TRACK))
                track_ys.setdefault(net, []).append(y)
                if net in self.riser_x:
                    canvas.square(VIA3, self.riser_x[net], y, VIA)

            vias = {}
            for net, x, side, layer, name, stub in channel.entries:
                placed = self.placed[name]
                y = channel.track_y(net)
                if layer == "Metal4":
                    start = placed.y + self.core_reach[net]
                    canvas.box(METAL4, x - half(stub.width), start - 5, x + half(stub.width),
                               y + half(TRACK) + RISER_END)
                    canvas.square(VIA3, x, y, VIA)
                    continue
                if side == "below":
                    low, high = placed.top, y + half(TRACK)
                else:
                    low, high = y - half(TRACK), placed.y
                canvas.box(METAL2, x - half(STUB_WIDTH), low, x + half(STUB_WIDTH), high)
                # stubs of one net that meet from both sides share one via
                near = [other for other in vias.setdefault(net, []) if abs(other - x) < NEAR]
                if near:
                    canvas.box(METAL2, min(near + [x]) - half(STUB_WIDTH), y - half(TRACK),
                               max(near + [x]) + half(STUB_WIDTH), y + half(TRACK))
                    continue
                vias[net].append(x)
                canvas.square(VIA2, x, y, VIA)

        # risers; a port's runs on to the cell's top edge
        self.ring_top = self.content_top + RING_GAP + TIE_WIDTH
        for net, x in self.riser_x.items():
            ys = track_ys[net]
            low = min(ys) - half(VIA) - RISER_END
            high = max(ys) + half(VIA) + RISER_END
            if net in self.reference.ports:
                high = self.ring_top + PSD_OVER
            canvas.box(METAL4, x - half(RISER), low, x + half(RISER), high)

    # ------------------------------------------------------------------
    # Guard ring, core ground and ports
    # ------------------------------------------------------------------

    def draw_ring(self):
        canvas = self.canvas
        left, bottom = 0, 0
        right = self.content_right + RING_GAP + TIE_WIDTH
        top = self.ring_top
        sides = [(left, bottom, right, bottom + TIE_WIDTH), (left, top - TIE_WIDTH, right, top),
                 (left, bottom, left + TIE_WIDTH, top), (right - TIE_WIDTH, bottom, right, top)]
        region = pya.Region()
        for box in sides:
            region += pya.Region(pya.Box(*box))
        region.merge()
        canvas.top.shapes(canvas.layer(ACTIV)).insert(region)
        canvas.top.shapes(canvas.layer(PSD)).insert(region.sized(PSD_OVER))
        metal = pya.Region()
        for box_left, box_bottom, box_right, box_top in sides:
            if box_right - box_left > box_top - box_bottom:
                middle = half(box_bottom + box_top)
                metal += pya.Region(pya.Box(box_left, middle - half(TIE_METAL), box_right,
                                            middle + half(TIE_METAL)))
                x = box_left + CONT_MARGIN + TIE_WIDTH
                while x <= box_right - CONT_MARGIN - TIE_WIDTH:
                    canvas.square(CONT, x, middle, CONT_SIZE)
                    x += CONT_PITCH
            else:
                middle = half(box_left + box_right)
                metal += pya.Region(pya.Box(middle - half(TIE_METAL), box_bottom,
                                            middle + half(TIE_METAL), box_top))
                y = box_bottom + CONT_MARGIN
                while y <= box_top - CONT_MARGIN:
                    canvas.square(CONT, middle, y, CONT_SIZE)
                    y += CONT_PITCH
        canvas.top.shapes(canvas.layer(METAL1)).insert(metal.merged())

        # the core's own ring meets the cell's at the bottom
        core = self.placed["CORE"]
        for x in (core.x + CORE_STRAP, core.right - CORE_STRAP):
            canvas.box(METAL1, x - half(CORE_STRAP), half(TIE_WIDTH),
                       x + half(CORE_STRAP), core.y + half(TIE_WIDTH))

        # ground riser down into the ring's top side
        x = self.riser_x[GROUND]
        y = top - half(TIE_WIDTH)
        canvas.square(METAL3, x, y, PAD)
        canvas.square(METAL2, x, y, PAD)
        for cut in (VIA1, VIA2, VIA3):
            canvas.square(cut, x, y, VIA)

    def draw_ports(self):
        canvas = self.canvas
        for port in self.reference.ports:
            x = self.riser_x[port]
            edge = self.ring_top + PSD_OVER
            canvas.box((METAL4[0], PIN), x - half(RISER), edge - PORT_PIN, x + half(RISER), edge)
            canvas.label((METAL4[0], LABEL), port, x, edge - half(PORT_PIN))

    def draw(self):
        self.place()
        for name, placed in self.placed.items():
            self.canvas.top.insert(pya.CellInstArray(placed.block.cell.cell_index(),
                                                     pya.Trans(placed.x, placed.y)))
        self.route()
        self.draw_ring()
        self.draw_ports()
        box = self.canvas.top.bbox()
        if box.left % GRID or box.bottom % GRID:
            raise DrawError(f"cell corner ({box.left}, {box.bottom}) lies off the grid")
        self.canvas.top.transform(pya.Trans(-box.left, -box.bottom))
