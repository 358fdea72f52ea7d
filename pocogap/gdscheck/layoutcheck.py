# ----------------------------------------------------------------------------
# layoutcheck.py   dummy devices and guard ring of a drawn cell
# ----------------------------------------------------------------------------

import json
import pathlib

import klayout.db as db

from pocogap.gdscheck.gds import (
    LABEL_DATATYPE, LAYERS, GdsCheckError, layer_index, microns, read_cell, region, where,
)

# ============================================================================
# Layers and connectivity
# ============================================================================

# Extraction joins the metal stack from Metal1 to TopMetal2 through its
# vias, Cont to Metal1, and below Cont the taps and the gate poly:
#   ptap      Activ & pSD - NWell - TRANS - GatPoly
#   ntap      Activ & NWell - pSD - GatPoly
#   GatPoly   GatPoly - PolyRes
# Device bodies are cut out so that no terminal reaches another through its
# own device (Activ inside npn13G2, MOS channels, rppd bodies), and the
# MOS S/D diffusion is left out for the same reason. Tie Activ is kept,
# because it conducts and because the guard ring is found on it. Vmim is
# left out, so the two plates of a cmim stay apart.
#
# Rails are named by their labels on the x/25 layers of the checked cell
# itself. Labels in subcells are not read, so a core's own VSS label does
# not stand for the VSS of the cell that places it.
REQUIRED = ("Activ", "pSD", "Cont", "Metal1")
STACK = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
         "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
LABELLED = ("GatPoly",) + STACK[::2]

DEVICES = ("npn13G2", "rppd", "nmosHV", "pmosHV", "cmim")
MOS_KIND = {"nmosHV": "n", "pmosHV": "p"}
RAIL = {"n": "VSS", "p": "VDD"}
GROUND = "VSS"
DUMMY = "D"

SIDE_BAND = 5.0          # um from the ring's outline in which a side's contacts count


# ============================================================================
# Description
# ============================================================================

def _need(condition, message):
    if not condition:
        raise GdsCheckError(message)


def _rows_of(core, name, path):
    hbt = core.get("hbt")
    _need(isinstance(hbt, dict), f"{path}: {name} has no hbt")
    rows = hbt.get("rows")
    _need(isinstance(rows, list) and rows and all(isinstance(row, str) and row for row in rows),
          f"{path}: {name}.hbt.rows is not a list of strings")
    _need(len({len(row) for row in rows}) == 1, f"{path}: {name}.hbt.rows differ in length")
    resistor = core.get("resistor")
    units = resistor.get("units") if isinstance(resistor, dict) else None
    _need(isinstance(units, list) and len(units) >= 2,
          f"{path}: {name}.resistor.units is not a list of units")
    return rows, units


class Expected:
    """What the description asks of one cell."""

    def __init__(self, path, cell_name):
        if path is None:
            raise GdsCheckError("no description given")
        path = pathlib.Path(path)
        if not path.is_file():
            raise GdsCheckError(f"{path}: no such description")
        try:
            data = json.loads(path.read_text())
        except (json.JSONDecodeError, UnicodeDecodeError) as error:
            raise GdsCheckError(f"{path}: garbled description ({error})") from None
        cells = data.get("cells") if isinstance(data, dict) else None
        _need(isinstance(cells, dict), f"{path}: no cells")
        cell = cells.get(cell_name)
        _need(isinstance(cell, dict), f"{path}: no cell {cell_name}")

        # cores: the cell itself, or the subcells it places
        self.arrays = []
        self.resistor_rows = []
        core_names = [cell_name] if "hbt" in cell else []
        instances = cell.get("instances", [])
        _need(isinstance(instances, list), f"{path}: {cell_name}.instances is not a list")
        for instance in instances:
            _need(isinstance(instance, dict) and isinstance(instance.get("cell"), str),
                  f"{path}: {cell_name} has an instance without a cell")
            child = cells.get(instance["cell"])
            if isinstance(child, dict) and "hbt" in child:
                core_names.append(instance["cell"])
        for name in core_names:
            rows, units = _rows_of(cells[name], name, path)
            self.arrays.append((name, rows))
            self.resistor_rows.append((f"{name} resistor", len(units)))

        # rows of a full cell
        self.mos_rows = []
        rows = cell.get("rows", {})
        _need(isinstance(rows, dict), f"{path}: {cell_name}.rows is not a mapping")
        for row in rows.get("resistor", []):
            _need(isinstance(row, dict) and isinstance(row.get("units"), list)
                  and len(row["units"]) >= 2, f"{path}: a resistor row of {cell_name} is garbled")
            self.resistor_rows.append((row.get("name", "?"), len(row["units"])))
        for row in rows.get("mos", []):
            _need(isinstance(row, dict) and row.get("kind") in RAIL
                  and isinstance(row.get("devices"), list) and len(row["devices"]) >= 2,
                  f"{path}: a MOS row of {cell_name} is garbled")
            self.mos_rows.append((row.get("name", "?"), row["kind"], len(row["devices"])))

        _need(self.arrays or self.resistor_rows or self.mos_rows,
              f"{path}: {cell_name} describes no HBT array, rppd row or MOS row")


# ============================================================================
# Devices in the layout
# ============================================================================

class Device:
    def __init__(self, kind, cell, trans, parent, local):
        self.kind = kind
        self.cell = cell
        self.trans = trans          # to the checked cell
        self.parent = parent        # instance path of the cell that places it
        self.local = local          # placement inside that cell
        self.box = cell.bbox().transformed(trans)
        self.terminals = []         # (name, layer, polygon in the checked cell)

    @property
    def origin(self):
        return self.trans.disp

    def at(self, layout):
        return f"{self.cell.name} at {where(layout, db.Point(self.origin.x, self.origin.y))}"


def _boxes(cell, spec):
    index = cell.layout().find_layer(*spec)
    if index is None:
        return []
    return sorted((shape.bbox() for shape in cell.shapes(index).each()),
                  key=lambda box: (box.bottom, box.left))


def _pieces(cell, spec):
    index = cell.layout().find_layer(*spec)
    if index is None:
        return []
    merged = db.Region(cell.begin_shapes_rec(index))
    return sorted(merged.merged().each(), key=lambda polygon: polygon.bbox().left)


def _terminals(cell, kind):
    """Terminals of a device cell in its own coordinates."""
    metal1, metal2 = LAYERS["Metal1"], LAYERS["Metal2"]
    pin1 = _boxes(cell, (metal1[0], 2))
    if kind == "npn13G2":
        pin2 = _boxes(cell, (metal2[0], 2))
        _need(len(pin1) == 2 and len(pin2) == 1,
              f"{cell.name}: pins differ from C and B on Metal1 and E on Metal2")
        # the base pin lies below the collector pin, as the PCell draws them
        return [("B", "Metal1", db.Polygon(pin1[0])), ("C", "Metal1", db.Polygon(pin1[1])),
                ("E", "Metal2", db.Polygon(pin2[0]))]
    if kind == "rppd":
        _need(len(pin1) == 2, f"{cell.name}: no two Metal1 head pins")
        return [("bottom head", "Metal1", db.Polygon(pin1[0])),
                ("top head", "Metal1", db.Polygon(pin1[1]))]
    if kind in MOS_KIND:
        # every S/D column and gate finger, since the PCell pins only the first ones
        columns = _pieces(cell, LAYERS["Metal1"])
        gates = _pieces(cell, LAYERS["GatPoly"])
        _need(len(columns) >= 2 and gates, f"{cell.name}: no S/D columns or gate")
        return ([(f"S/D column {index + 1}", "Metal1", polygon)
                 for index, polygon in enumerate(columns)]
                + [("gate", "GatPoly", polygon) for polygon in gates])
    return []


def devices_of(layout, cell):
    """Every kit device placed below cell, with its terminals."""
    found, terminals = [], {}

    def walk(current, trans, path):
        for instance in current.each_inst():
            child = layout.cell(instance.cell_index)
            for member in instance.cell_inst.each_cplx_trans():
                kind = child.name.split("$")[0]
                if kind in DEVICES:
                    device = Device(kind, child, trans * member, path, member)
                    if child.cell_index() not in terminals:
                        terminals[child.cell_index()] = _terminals(child, kind)
                    device.terminals = [(name, layer, polygon.transformed(device.trans))
                                        for name, layer, polygon
                                        in terminals[child.cell_index()]]
                    found.append(device)
                else:
                    walk(child, trans * member, path + ((child.name, str(member)),))

    walk(cell, db.ICplxTrans(), ())
    return found


def rows_of(devices):
    """Devices grouped by the cell that places them and by their height in it,
    each row left to right."""
    rows = {}
    for device in devices:
        rows.setdefault((device.parent, device.local.disp.y), []).append(device)
    return [sorted(row, key=lambda device: device.local.disp.x)
            for _, row in sorted(rows.items(), key=lambda item: (item[0][0], item[0][1]))]


# ============================================================================
# Nets
# ============================================================================

def _interior(polygon):
    if polygon.is_box():
        return polygon.bbox().center()
    piece = next(db.Region(polygon).decompose_trapezoids_to_region().each())
    return piece.bbox().center()


class Nets:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.layers = {name: region(layout, cell, name, required=name in REQUIRED)
                       for name in ("Activ", "pSD", "NWell", "TRANS", "GatPoly", "Cont") + STACK}
        layers = self.layers
        polyres = region(layout, cell, "PolyRes", required=False)

        # taps and gate poly
        self.ptap = ((layers["Activ"] & layers["pSD"]) - layers["NWell"] - layers["TRANS"]
                     - layers["GatPoly"])
        self.ntap = ((layers["Activ"] & layers["NWell"]) - layers["pSD"] - layers["GatPoly"])
        self.poly = layers["GatPoly"] - polyres

        # Polygon splitting is switched off. With its defaults, KLayout 0.30.12
        # joined an npn13G2 pin of brokaw to the merged Metal1 of the guard
        # rings, whose hole holds the pin.
        self.extractor = db.LayoutToNetlist(cell.name, layout.dbu)
        self.extractor.threads = 1
        self.extractor.area_ratio = 0
        self.extractor.max_vertex_count = 0
        self.conductors = {"ptap": self.ptap, "ntap": self.ntap, "GatPoly": self.poly}
        self.conductors.update((name, layers[name]) for name in ("Cont",) + STACK)
        for name, shapes in self.conductors.items():
            self.extractor.register(shapes, name)
            self.extractor.connect(shapes)
        for name in ("ptap", "ntap", "GatPoly"):
            self.extractor.connect(self.conductors[name], self.conductors["Cont"])
        self.extractor.connect(self.conductors["Cont"], self.conductors["Metal1"])
        for lower, upper in zip(STACK, STACK[1:]):
            self.extractor.connect(self.conductors[lower], self.conductors[upper])
        self.extractor.extract_netlist()
        self.rails = {}

    def net_at(self, layer, point):
        net = self.extractor.probe_net(self.conductors[layer], point)
        return None if net is None else net.cluster_id

    def rail(self, name, findings):
        """Net ids of the labels called name in the cell itself."""
        if name in self.rails:
            return self.rails[name]
        ids, places = set(), []
        for layer in LABELLED:
            index = self.layout.find_layer(LAYERS[layer][0], LABEL_DATATYPE)
            if index is None:
                continue
            for shape in self.cell.shapes(index).each():
                if not shape.is_text() or shape.text.string != name:
                    continue
                point = db.Point(shape.text.x, shape.text.y)
                places.append(where(self.layout, point))
                net = self.net_at(layer, point)
                if net is None:
                    findings.append(f"{name} label at {where(self.layout, point)} lies on no "
                                    f"{layer} shape")
                else:
                    ids.add(net)
        if not places:
            raise GdsCheckError(f"no {name} label in cell {self.cell.name}")
        if len(ids) > 1:
            findings.append(f"{name} labels sit on {len(ids)} separate nets: {', '.join(places)}")
        self.rails[name] = ids
        return ids

    def off_rail(self, device, rail_ids):
        """Names of the device's terminals that are not on the rail."""
        return [name for name, layer, polygon in device.terminals
                if self.net_at(layer, _interior(polygon)) not in rail_ids]


# ============================================================================
# HBT arrays
# ============================================================================

def _axis(values):
    """Sorted grid positions and pitch, or None where they form no grid."""
    values = sorted(set(values))
    if len(values) == 1:
        return values, None
    pitch = min(b - a for a, b in zip(values, values[1:]))
    if any((value - values[0]) % pitch for value in values):
        return values, None
    return values, pitch


def check_arrays(layout, expected, devices, nets, lines, findings):
    groups = {}
    for device in devices:
        if device.kind == "npn13G2":
            groups.setdefault(device.parent, []).append(device)
    if len(groups) != len(expected.arrays):
        findings.append(f"{len(groups)} npn13G2 arrays found, {len(expected.arrays)} described")
    if not expected.arrays:
        return
    vss = nets.rail(GROUND, findings)

    parents = sorted(groups)
    for index, (name, rows) in enumerate(expected.arrays):
        array = groups[parents[index]] if index < len(parents) else []
        columns_wanted, rows_wanted = len(rows[0]), len(rows)
        sites, dummies_wanted = {}, 0
        for row, letters in enumerate(rows):
            for column, letter in enumerate(letters):
                sites[(row, column)] = letter
                dummies_wanted += letter == DUMMY
        ring = [site for site in sites if site[0] in (0, rows_wanted - 1)
                or site[1] in (0, columns_wanted - 1)]

        # grid of the placed devices; the description's first row is the lowest
        placed = {}
        columns_found = rows_found = 0
        if array:
            xs, pitch_x = _axis([device.origin.x for device in array])
            ys, pitch_y = _axis([device.origin.y for device in array])
            if (len(xs) > 1 and pitch_x is None) or (len(ys) > 1 and pitch_y is None):
                findings.append(f"{name}: npn13G2 instances do not sit on a regular grid")
            pitch_x, pitch_y = pitch_x or 1, pitch_y or 1
            columns_found = (xs[-1] - xs[0]) // pitch_x + 1
            rows_found = (ys[-1] - ys[0]) // pitch_y + 1
            for device in array:
                site = ((device.origin.y - ys[0]) // pitch_y, (device.origin.x - xs[0]) // pitch_x)
                if site in placed:
                    findings.append(f"{name}: two npn13G2 on one site, {device.at(layout)}")
                placed[site] = device
        lines.append(f"HBT array {name}: sites {columns_found} x {rows_found} of "
                     f"{columns_wanted} x {rows_wanted}, npn13G2 {len(array)} of {len(sites)}")
        if (columns_found, rows_found) != (columns_wanted, rows_wanted):
            findings.append(f"{name}: the npn13G2 grid is {columns_found} x {rows_found} sites, "
                            f"the description {columns_wanted} x {rows_wanted}")
        if len(array) != len(sites):
            findings.append(f"{name}: {len(array)} npn13G2 placed, {len(sites)} described")

        def corner_of(site):
            if not array:
                return "(no array)"
            point = db.Point(xs[0] + site[1] * pitch_x, ys[0] + site[0] * pitch_y)
            return where(layout, point)

        shorted = {}
        for site, device in placed.items():
            shorted[site] = nets.off_rail(device, vss)
        dummies_found = sum(1 for site, letter in sites.items()
                            if letter == DUMMY and site in placed)
        dummies_on = sum(1 for site, letter in sites.items()
                         if letter == DUMMY and site in placed and not shorted[site])
        ring_found = sum(1 for site in ring if site in placed and not shorted[site])
        lines.append(f"HBT dummies {dummies_found} of {dummies_wanted}, on VSS {dummies_on}, "
                     f"ring sites {ring_found} of {len(ring)}")
        for site in sorted(sites):
            label = f"{name}: site row {site[0]} column {site[1]} at {corner_of(site)}"
            if (sites[site] == DUMMY or site in ring) and site not in placed:
                findings.append(f"{label} holds no npn13G2")
            elif site in ring and shorted[site]:
                findings.append(f"{label} is no dummy: {', '.join(shorted[site])} not on VSS")
            elif sites[site] == DUMMY and shorted[site]:
                findings.append(f"{label}: dummy with {', '.join(shorted[site])} not on VSS")


# ============================================================================
# Rows
# ============================================================================

def _row_ends(layout, rows, rail_of, nets, findings, what):
    ends = 0
    for row in rows:
        first, last = row[0], row[-1]
        for side, device in (("left", first), ("right", last)):
            rail = rail_of(device)
            off = nets.off_rail(device, nets.rail(rail, findings))
            if off:
                findings.append(f"{what} row at {where(layout, first.origin)}: {side} end "
                                f"{device.at(layout)} is no dummy, {', '.join(off)} "
                                f"not on {rail}")
            else:
                ends += 1
    return ends


def check_resistor_rows(layout, expected, devices, nets, lines, findings):
    if not expected.resistor_rows:
        return
    rows = rows_of([device for device in devices if device.kind == "rppd"])
    found = sorted(len(row) for row in rows)
    wanted = sorted(count for _, count in expected.resistor_rows)
    lines.append(f"rppd rows {len(rows)} of {len(wanted)}, units "
                 f"{', '.join(map(str, found)) or 'none'} of {', '.join(map(str, wanted))}")
    if found != wanted:
        findings.append(f"rppd rows hold {', '.join(map(str, found)) or 'no'} units, "
                        f"the description {', '.join(map(str, wanted))}")
    ends = _row_ends(layout, rows, lambda device: GROUND, nets, findings, "rppd")
    lines.append(f"rppd row ends with dummies {ends} of {2 * len(wanted)}")
    if ends < 2 * len(wanted):
        findings.append(f"rppd row ends with dummies {ends}, {2 * len(wanted)} expected")


def check_mos_rows(layout, expected, devices, nets, lines, findings):
    if not expected.mos_rows:
        return
    rows = rows_of([device for device in devices if device.kind in MOS_KIND])
    found = sorted(("".join(sorted({MOS_KIND[device.kind] for device in row})), len(row))
                   for row in rows)
    wanted = sorted((kind, count) for _, kind, count in expected.mos_rows)
    text = lambda pairs: ", ".join(f"{kind} {count}" for kind, count in pairs) or "none"
    lines.append(f"MOS rows {len(rows)} of {len(wanted)}, devices {text(found)} of {text(wanted)}")
    if found != wanted:
        findings.append(f"MOS rows hold {text(found)}, the description {text(wanted)}")
    ends = _row_ends(layout, rows, lambda device: RAIL[MOS_KIND[device.kind]], nets,
                     findings, "MOS")
    lines.append(f"MOS row ends with dummies {ends} of {2 * len(wanted)}")
    if ends < 2 * len(wanted):
        findings.append(f"MOS row ends with dummies {ends}, {2 * len(wanted)} expected")


# ============================================================================
# Guard ring
# ============================================================================

def _box_key(box):
    return (box.left, box.bottom, box.right, box.top)


def check_ring(layout, devices, nets, lines, findings):
    boxes = {}
    for device in devices:
        boxes.setdefault(_box_key(device.box), []).append(device)

    # the ring is the closed ptap loop that holds the most devices
    best = None
    for polygon in nets.ptap.merged().each():
        if polygon.holes() == 0:
            continue
        hull = db.Polygon(list(polygon.each_point_hull()))
        hull_box = hull.bbox()
        inner = [box for box in boxes if hull_box.contains(db.Point(box[0], box[1]))
                 and hull_box.contains(db.Point(box[2], box[3]))]
        if not inner:
            continue
        enclosed = db.Region(hull) - db.Region(polygon)
        probe = db.Region()
        probe.merged_semantics = False
        for box in inner:
            probe.insert(db.Box(*box))
        held = {_box_key(shape.bbox()) for shape in probe.inside(enclosed).each()}
        score = (sum(len(boxes[box]) for box in held), hull.area())
        if best is None or score > best[0]:
            best = (score, polygon, hull, held)

    total = len(devices)
    if best is None:
        shapes = sorted(nets.ptap.merged().each(), key=lambda polygon: polygon.area(),
                        reverse=True)
        lines.append(f"guard ring open: no ptap loop holds a device, "
                     f"devices enclosed 0 of {total}")
        near = ""
        if shapes:
            box = shapes[0].bbox()
            near = f", largest ptap shape from {where(layout, box.p1)} to {where(layout, box.p2)}"
        findings.append(f"no closed guard ring{near}")
        return

    (held_count, _), ring, hull, held = best
    ring_region = db.Region(ring)
    outside = [device for box, group in boxes.items() if box not in held for device in group]
    closed = not outside

    # contacts on the ring under Metal1, and on which sides of its outline
    contacts = nets.layers["Cont"].inside(ring_region).inside(nets.layers["Metal1"])
    band = round(SIDE_BAND / layout.dbu)
    outline = hull.bbox()
    # the corner squares belong to no side, so a side's contacts are its own
    left, bottom, right, top = outline.left, outline.bottom, outline.right, outline.top
    sides = {"bottom": db.Box(left + band, bottom, right - band, bottom + band),
             "top": db.Box(left + band, top - band, right - band, top),
             "left": db.Box(left, bottom + band, left + band, top - band),
             "right": db.Box(right - band, bottom + band, right, top - band)}
    bare = [side for side, box in sides.items()
            if contacts.interacting(db.Region(box)).is_empty()]
    contacted = not contacts.is_empty() and not bare

    vss = nets.rail(GROUND, findings)
    on_vss = nets.net_at("ptap", _interior(ring)) in vss

    width, height = microns(layout, outline.width()), microns(layout, outline.height())
    at = f"ring {width:.2f} x {height:.2f} um at {where(layout, outline.p1)}"
    lines.append(f"guard ring {'closed' if closed else 'open'}, "
                 f"{'contacted' if contacted else 'not contacted'}, "
                 f"{'on VSS' if on_vss else 'not on VSS'} ({at}, devices enclosed "
                 f"{held_count} of {total}, contacts {contacts.count()} on "
                 f"{4 - len(bare)} of 4 sides)")
    for device in sorted(outside, key=lambda device: (device.origin.x, device.origin.y))[:10]:
        findings.append(f"{device.at(layout)} lies outside the guard ring's loop")
    if len(outside) > 10:
        findings.append(f"{len(outside) - 10} more devices outside the guard ring's loop")
    if contacts.is_empty():
        findings.append(f"guard ring has no contact under Metal1, {at}")
    elif bare:
        findings.append(f"guard ring sides without a contact under Metal1: "
                        f"{', '.join(bare)}, {at}")
    if not on_vss:
        findings.append(f"guard ring is not on VSS, {at}")


# ============================================================================
# Check
# ============================================================================

def run(gds_path, cell_name, description_path):
    layout, cell = read_cell(gds_path, cell_name)
    expected = Expected(description_path, cell_name)
    for name in REQUIRED:
        layer_index(layout, name)

    devices = devices_of(layout, cell)
    nets = Nets(layout, cell)
    lines = [f"layout check of {cell_name} in {gds_path}"]
    findings = []

    check_arrays(layout, expected, devices, nets, lines, findings)
    check_resistor_rows(layout, expected, devices, nets, lines, findings)
    check_mos_rows(layout, expected, devices, nets, lines, findings)
    check_ring(layout, devices, nets, lines, findings)

    lines += [f"  {finding}" for finding in findings]
    passed = not findings
    count = f"{len(findings)} finding" + ("s" if len(findings) > 1 else "")
    lines.append("layout check passed" if passed else f"layout check violated, {count}")
    return "\n".join(lines), passed
