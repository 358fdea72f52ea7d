# ----------------------------------------------------------------------------
# floorplan.py   device rows and resistor rows of the reference
# ----------------------------------------------------------------------------

# Imported inside KLayout's own Python, so only the standard library is used.

from pocogap.design import REFERENCE_CELL, DesignError, pcell_length, spice_length

RAIL = {"p": "VDD", "n": "VSS"}
MODEL_OF = {"p": "sg13_hv_pmos", "n": "sg13_hv_nmos"}
DUMMY_UNIT = "RD"

# Rows of MOS devices, bottom to top of the cell, with the parts of a split
# device named NAME_0, NAME_1. A dummy of its neighbour's size closes each end.
MOS_ROWS = (
    ("nmos_trim",    "n", ("MT3", "MT2", "MT1", "MT0")),
    ("nmos_cascode", "n", ("MNB", "MCA_0", "MCB_0", "MCB_1", "MCA_1")),
    ("nmos_sink",    "n", ("MN3", "MN2", "MIN", "MER", "MEN", "MEC")),
    ("nmos_startup", "n", ("MSX", "MSE")),
    ("pmos_mirror",  "p", ("MP4", "MPA_0", "MPB_0", "MPB_1", "MPA_1", "MP3")),
    ("pmos_output",  "p", ("MP2", "MPC", "MIP", "MEA", "MEB")),
)

# Order of the trim sections in their row, one entry per unit section; the
# parallel units of a section sit symmetrically about the row's centre.
TRIM_ORDER = ("RT0", "RT0", "RT1", "RT0", "RT0", "RT1", "RT2", "RO",
              "RT3", "RT2", "RT1", "RT0", "RT0", "RT1", "RT0", "RT0")
ODD_SECTION = "RO"
DIVIDER_ROWS = 2
DIVIDER_GROUPS = ("RA", "RAO", "RB")


class FloorplanError(ValueError):
    pass


# ============================================================================
# MOS rows
# ============================================================================

def parts_of(device):
    """Kit instances of one device: (name, params) for each part."""
    parts = device.get("parts", 1)
    if isinstance(parts, bool) or not isinstance(parts, int) or parts < 1:
        raise FloorplanError(f"device {device['name']}: parts {parts!r} must be a whole "
                             f"number of at least 1")
    if parts == 1:
        return [(device["name"], dict(device["params"]))]
    width = pcell_length(float(spice_length(device["params"]["w"])) / parts)
    return [(f"{device['name']}_{index}", dict(device["params"], w=width))
            for index in range(parts)]


def mos_rows(devices, rows=MOS_ROWS):
    """Rows with their dummies, and the dummy devices that the rows add."""
    params = {}
    for device in devices:
        for name, values in parts_of(device):
            params[name] = (device["model"], values)

    placed, dummies, layout_rows = set(), [], []
    for row_name, kind, names in rows:
        for name in names:
            if name not in params:
                raise FloorplanError(f"row {row_name}: no device {name}")
            if params[name][0] != MODEL_OF[kind]:
                raise FloorplanError(f"row {row_name}: {name} is not a {MODEL_OF[kind]}")
            if name in placed:
                raise FloorplanError(f"row {row_name}: {name} is placed twice")
            placed.add(name)
        ends = []
        for neighbour in (names[0], names[-1]):
            dummy = f"MD{len(dummies)}"
            rail = RAIL[kind]
            dummies.append({"name": dummy, "model": MODEL_OF[kind],
                            "nets": {"d": rail, "g": rail, "s": rail, "b": rail},
                            "params": dict(params[neighbour][1])})
            ends.append(dummy)
        layout_rows.append({"name": row_name, "kind": kind,
                            "devices": [ends[0], *names, ends[1]]})

    missing = sorted(name for name, (model, _) in params.items()
                     if model in MODEL_OF.values() and name not in placed)
    if missing:
        raise FloorplanError(f"device {missing[0]} sits in no row")
    return layout_rows, dummies


# ============================================================================
# Resistor rows
# ============================================================================

def unit_sections(groups):
    """(name, first net, second net) of every unit section, as in the netlist."""
    units = []
    for group in groups:
        name = group["name"]
        series, parallel = group["series"], group["parallel"]
        nets = [group["from"]] + [f"{name}_{rung}" for rung in range(1, series)] + [group["to"]]
        index = 0
        for rung in range(series):
            for _ in range(parallel):
                units.append((f"{name}_{index}", nets[rung], nets[rung + 1]))
                index += 1
    return units


def _group_of(name):
    # RAO_7 belongs to group RAO
    return name.rsplit("_", 1)[0]


def _of_group(units, group):
    return [unit for unit in units if _group_of(unit[0]) == group]


def _mirrored(count, places):
    # `count` of `places` slots, spread evenly and symmetric about the centre
    half = [int((index + 0.5) * places / count) for index in range(count // 2)]
    middle = [places // 2] if count % 2 else []
    if count % 2 and places % 2 == 0:
        raise FloorplanError(f"{count} units cannot sit symmetrically in {places} places")
    return sorted(half + middle + [places - 1 - place for place in half])


def divider_rows(units, rows=DIVIDER_ROWS):
    """Ra and Rb interleaved over `rows` rows with one centroid in each row.

    Ra's whole units take the outer Ra places of each row and the units of
    its odd section the inner ones, so that every part of Ra is symmetric.
    """
    ra_whole = _of_group(units, "RA")
    ra_odd = _of_group(units, "RAO")
    rb = _of_group(units, "RB")
    for name, part in (("RA", ra_whole), ("RAO", ra_odd), ("RB", rb)):
        if len(part) % rows:
            raise FloorplanError(f"{len(part)} units of {name} do not share out over "
                                 f"{rows} rows")
    ra_row = (len(ra_whole) + len(ra_odd)) // rows
    places = ra_row + len(rb) // rows
    taken = _mirrored(ra_row, places)
    outer = len(ra_whole) // rows

    result = []
    for row in range(rows):
        whole = ra_whole[row * outer:(row + 1) * outer]
        odd = _odd_order(ra_odd, row, rows)
        sequence = whole[:outer // 2] + odd + whole[outer // 2:]
        if len(sequence) != ra_row:
            raise FloorplanError(f"the rungs of RAO ({len(ra_odd)} units) do not share out "
                                 f"over {rows} rows")
        rb_row = iter(rb[row * (len(rb) // rows):(row + 1) * (len(rb) // rows)])
        ra_iter = iter(sequence)
        line = [next(ra_iter) if place in taken else next(rb_row) for place in range(places)]
        result.append(line)
    return result


def divider_fits(groups):
    """Whether the Ra and Rb groups place in the divider rows, every unit of them."""
    units = [unit for unit in unit_sections(groups)
             if _group_of(unit[0]) in DIVIDER_GROUPS]
    try:
        rows = divider_rows(units)
    except FloorplanError:
        return False
    return sum(len(row) for row in rows) == len(units)


def _odd_order(ra_odd, row, rows):
    # each rung of the odd section gives every row the same number of units,
    # placed as mirror pairs from the outside in
    rungs = {}
    for unit in ra_odd:
        rungs.setdefault(unit[1], []).append(unit)
    per_row = []
    for members in rungs.values():
        share = len(members) // rows
        per_row.append(members[row * share:(row + 1) * share])
    left, right = [], []
    for members in per_row:
        half = len(members) // 2
        left += members[:half]
        right = members[half:] + right
    return left + right


def trim_row(units, order=TRIM_ORDER):
    pools = {}
    for unit in units:
        pools.setdefault(_group_of(unit[0]), []).append(unit)
    row = []
    for group in order:
        if not pools.get(group):
            raise FloorplanError(f"the trim order asks for more units of {group} than exist")

        # R2's odd section of a/b units sits whole in its one place
        if group == ODD_SECTION:
            row += pools[group]
            pools[group] = []
            continue
        row.append(pools[group].pop(0))
    left = sorted(group for group, pool in pools.items() if pool and group in set(order))
    if left:
        raise FloorplanError(f"the trim order leaves units of {left[0]} out")
    return row


def unit_sides(units):
    """Side of every net on the unit sections: 0 at the bottom, 1 at the top.

    The two ends of a unit section lie on opposite sides, so that a string
    snakes through its row and every joint is a short run above or below.
    """
    edges = {}
    for _, first, second in units:
        if first == second:
            continue
        edges.setdefault(first, []).append(second)
        edges.setdefault(second, []).append(first)
    side = {}
    for start in sorted(edges):
        if start in side:
            continue
        side[start] = 0
        queue = [start]
        while queue:
            net = queue.pop(0)
            for other in edges[net]:
                if other not in side:
                    side[other] = 1 - side[net]
                    queue.append(other)
                elif side[other] == side[net]:
                    raise FloorplanError(f"nets {net} and {other} close an odd loop of "
                                         f"unit sections")
    return side


def resistor_rows(groups):
    """Rows of unit sections, bottom to top, each as [name, bottom net, top net]."""
    units = unit_sections(groups)
    side = unit_sides(units)
    trims = [unit for unit in units
             if _group_of(unit[0]) in set(TRIM_ORDER)]
    nulling = _of_group(units, "RZ")
    divider = divider_rows(units)
    placed = len(trims) + len(nulling) + sum(len(row) for row in divider)
    if placed != len(units):
        raise FloorplanError(f"{len(units) - placed} unit sections sit in no row")

    dummies = []

    def dummy():
        dummies.append(f"{DUMMY_UNIT}{len(dummies)}")
        return [dummies[-1], "VSS", "VSS"]

    def oriented(unit):
        name, first, second = unit
        return [name, first, second] if side[first] == 0 else [name, second, first]

    rows = []
    trim_line = [dummy()] + [oriented(unit) for unit in trim_row(trims)] + [dummy()]
    trim_line += [dummy()] + [oriented(unit) for unit in nulling] + [dummy()]
    rows.append({"name": "trim", "units": trim_line})
    for index, line in enumerate(divider):
        rows.append({"name": f"divider_{index}",
                     "units": [dummy()] + [oriented(unit) for unit in line] + [dummy()]})
    return rows, dummies


# ============================================================================
# Placed description
# ============================================================================

def placed_cell(cell, name=REFERENCE_CELL):
    """The described reference cell with its rows and their dummies added."""
    try:
        rows, dummies = mos_rows(cell["devices"])
        unit_rows, unit_dummies = resistor_rows(cell["resistor"]["groups"])
    except FloorplanError as error:
        raise DesignError(f"{name} cannot be placed: {error}") from None
    except (KeyError, TypeError) as error:
        raise DesignError(f"{name} cannot be placed: garbled cell ({error!r})") from None
    return dict(cell,
                devices=cell["devices"] + dummies,
                resistor=dict(cell["resistor"], dummies=unit_dummies),
                rows={"mos": rows, "resistor": unit_rows})


def placed(description):
    """The description with its reference cell placed. A lone core is returned as it is."""
    try:
        cells = dict(description["cells"])
    except (KeyError, TypeError, ValueError):
        raise DesignError("the description holds no cells to place") from None
    if REFERENCE_CELL in cells:
        cells[REFERENCE_CELL] = placed_cell(cells[REFERENCE_CELL])
    return dict(description, cells=cells)
