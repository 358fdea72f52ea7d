# ----------------------------------------------------------------------------
# description.py   reads the core cell from the sized description
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library is used.

from dataclasses import dataclass

from pocogap.design import DesignError, ResistorString, read_description, spice_length
from pocogap.floorplan import FloorplanError, parts_of

GRID = 5                      # nm
GROUND = "VSS"
TERMINALS = ("C", "B", "E")
HBT_DEVICE = "npn13G2"
RESISTOR_DEVICE = "rppd"
DUMMY = "D"


@dataclass(frozen=True)
class Core:
    name: str
    ports: tuple
    hbt_params: dict
    rows: tuple               # bottom row first
    nets: dict                # letter -> {"C": net, "B": net, "E": net}
    width: int                # nm, rppd unit
    length: int               # nm, rppd unit
    bends: str
    units: tuple              # left to right
    strings: tuple


def _need(mapping, key, kind, where):
    if not isinstance(mapping, dict) or key not in mapping:
        raise DesignError(f"{where}: no '{key}'")
    value = mapping[key]
    if not isinstance(value, kind):
        raise DesignError(f"{where}: '{key}' has the wrong type")
    return value


def nanometres(text, where):
    """A PCell length string ("2.2u") in nm, on the 5 nm grid."""
    try:
        metres = float(spice_length(text))
    except DesignError as error:
        raise DesignError(f"{where}: {error}") from None
    return GRID * round(metres * 1e9 / GRID)


# ============================================================================
# HBT array
# ============================================================================

def _hbt(hbt, ports):
    where = "hbt"
    device = _need(hbt, "device", str, where)
    if device != HBT_DEVICE:
        raise DesignError(f"{where}: device {device!r} is not {HBT_DEVICE}")
    params = _need(hbt, "params", dict, where)
    if any(not isinstance(value, str) for value in params.values()):
        raise DesignError(f"{where}: PCell parameters must be strings")
    if params.get("Nx", "1") != "1":
        raise DesignError(f"{where}: Nx must be \"1\"")

    nets = _need(hbt, "nets", dict, where)
    for letter, pins in nets.items():
        if not isinstance(pins, dict) or sorted(pins) != sorted(TERMINALS):
            raise DesignError(f"{where}: letter {letter!r} must give nets C, B and E")
        for net in pins.values():
            if net not in ports:
                raise DesignError(f"{where}: net {net!r} of letter {letter!r} is not a port")
        grounded = [pins[terminal] == GROUND for terminal in TERMINALS]
        if any(grounded) and not all(grounded):
            raise DesignError(f"{where}: letter {letter!r} ties only some terminals to {GROUND}")

    rows = _need(hbt, "rows", list, where)
    if not rows or any(not isinstance(row, str) or not row for row in rows):
        raise DesignError(f"{where}: rows must be non-empty strings")
    if len({len(row) for row in rows}) != 1:
        raise DesignError(f"{where}: rows differ in length")
    for index, row in enumerate(rows):
        for letter in row:
            if letter not in nets:
                raise DesignError(f"{where}: unknown letter {letter!r} in row {index}")
    return dict(params), tuple(rows), {letter: dict(pins) for letter, pins in nets.items()}


# ============================================================================
# Resistor row
# ============================================================================

def _resistor(resistor, ports):
    where = "resistor"
    device = _need(resistor, "device", str, where)
    if device != RESISTOR_DEVICE:
        raise DesignError(f"{where}: device {device!r} is not {RESISTOR_DEVICE}")
    params = _need(resistor, "params", dict, where)
    width = nanometres(_need(params, "w", str, where), f"{where} w")
    length = nanometres(_need(params, "l", str, where), f"{where} l")
    bends = _need(params, "b", str, where)
    if bends != "0":
        raise DesignError(f"{where}: only straight units (b \"0\") are drawn")

    strings = []
    for entry in _need(resistor, "strings", list, where):
        name = _need(entry, "name", str, f"{where} string")
        start = _need(entry, "from", str, f"{where} string {name}")
        end = _need(entry, "to", str, f"{where} string {name}")
        for net in (start, end):
            if net not in ports:
                raise DesignError(f"{where}: string {name} ends on {net!r}, not a port")
        if name == DUMMY or name in [string.name for string in strings]:
            raise DesignError(f"{where}: string name {name!r} is taken")
        strings.append(ResistorString(name, start, end))

    units = _need(resistor, "units", list, where)
    names = {string.name for string in strings}
    for unit in units:
        if unit != DUMMY and unit not in names:
            raise DesignError(f"{where}: unknown unit {unit!r}")
    for string in strings:
        if string.name not in units:
            raise DesignError(f"{where}: string {string.name} has no unit")
    return width, length, bends, tuple(units), tuple(strings)


# ============================================================================
# Description
# ============================================================================

def read_core(path, cell):
    return core_from(read_description(path), cell)


def core_from(description, cell):
    cells = _need(description, "cells", dict, "description")
    body = _need(cells, cell, dict, "description cells")
    ports = _need(body, "ports", list, cell)
    if any(not isinstance(port, str) for port in ports) or len(set(ports)) != len(ports):
        raise DesignError(f"{cell}: ports must be distinct names")
    if GROUND not in ports:
        raise DesignError(f"{cell}: no {GROUND} port")

    hbt_params, rows, nets = _hbt(_need(body, "hbt", dict, cell), ports)
    width, length, bends, units, strings = _resistor(_need(body, "resistor", dict, cell), ports)

    used = {GROUND}
    used.update(nets[letter][terminal] for row in rows for letter in row for terminal in TERMINALS)
    used.update(net for string in strings for net in (string.start, string.end))
    unused = [port for port in ports if port not in used]
    if unused:
        raise DesignError(f"{cell}: port {unused[0]} reaches no device")

    return Core(name=cell, ports=tuple(ports), hbt_params=hbt_params, rows=rows, nets=nets,
                width=width, length=length, bends=bends, units=units, strings=strings)


# ============================================================================
# Full reference
# ============================================================================

MOS_KINDS = {"p": ("sg13_hv_pmos", "pmosHV", "VDD"), "n": ("sg13_hv_nmos", "nmosHV", "VSS")}
CAPACITOR_MODEL = "cap_cmim"


@dataclass(frozen=True)
class Reference:
    name: str
    ports: tuple
    core: str                 # cell of the core instance
    core_nets: dict           # core port -> net
    mos_rows: tuple           # (name, kind, [device dicts for draw_mos_row])
    resistor_rows: tuple      # (name, [[unit, bottom net, top net], ...])
    width: int                # nm, rppd unit
    length: int
    bends: str
    capacitors: tuple         # each with name, params, nets


def _parts(device, where):
    try:
        return parts_of(device)
    except (FloorplanError, KeyError) as error:
        raise DesignError(f"{where}: {error}") from None


def reference_from(description, cell):
    cells = _need(description, "cells", dict, "description")
    body = _need(cells, cell, dict, "description cells")
    ports = _need(body, "ports", list, cell)
    instances = _need(body, "instances", list, cell)
    if len(instances) != 1:
        raise DesignError(f"{cell}: exactly one core instance is drawn")
    core = _need(instances[0], "cell", str, f"{cell} instance")
    core_nets = _need(instances[0], "nets", dict, f"{cell} instance")

    parts, capacitors = {}, []
    for device in _need(body, "devices", list, cell):
        name = _need(device, "name", str, f"{cell} device")
        model = _need(device, "model", str, name)
        nets = _need(device, "nets", dict, name)
        if model == CAPACITOR_MODEL:
            capacitors.append({"name": name, "params": _need(device, "params", dict, name),
                               "nets": nets})
            continue
        for part, params in _parts(device, name):
            parts[part] = (model, params, nets)
    if not capacitors:
        raise DesignError(f"{cell}: no {CAPACITOR_MODEL} to draw")

    rows = _need(body, "rows", dict, cell)
    mos_rows, placed = [], set()
    for row in _need(rows, "mos", list, f"{cell} rows"):
        row_name = _need(row, "name", str, f"{cell} row")
        kind = _need(row, "kind", str, row_name)
        if kind not in MOS_KINDS:
            raise DesignError(f"row {row_name}: kind {kind!r} is neither p nor n")
        entries = []
        for part in _need(row, "devices", list, row_name):
            if part not in parts:
                raise DesignError(f"row {row_name}: no device {part}")
            model, params, nets = parts[part]
            if model != MOS_KINDS[kind][0]:
                raise DesignError(f"row {row_name}: {part} is a {model}")
            if part in placed:
                raise DesignError(f"row {row_name}: {part} is placed twice")
            placed.add(part)
            entries.append({"name": part, "w": params["w"], "l": params["l"],
                            "ng": params.get("ng", "1"),
                            "nets": {pin: nets[pin] for pin in ("d", "g", "s")}})
        mos_rows.append((row_name, kind, entries))
    unplaced = sorted(set(parts) - placed)
    if unplaced:
        raise DesignError(f"{cell}: device {unplaced[0]} sits in no row")

    resistor = _need(body, "resistor", dict, cell)
    params = _need(resistor, "params", dict, f"{cell} resistor")
    width = nanometres(_need(params, "w", str, f"{cell} resistor w"), f"{cell} resistor w")
    length = nanometres(_need(params, "l", str, f"{cell} resistor l"), f"{cell} resistor l")
    bends = _need(params, "b", str, f"{cell} resistor")
    if bends != "0":
        raise DesignError(f"{cell}: only straight units (b \"0\") are drawn")
    for group in _need(resistor, "groups", list, f"{cell} resistor"):
        if "l" in group and group["l"] != params["l"]:
            raise DesignError(f"{cell}: section {group['name']} is not of the unit's length")
    resistor_rows = []
    for row in _need(rows, "resistor", list, f"{cell} rows"):
        row_name = _need(row, "name", str, f"{cell} resistor row")
        units = _need(row, "units", list, row_name)
        for unit in units:
            if not isinstance(unit, list) or len(unit) != 3 \
                    or not all(isinstance(item, str) for item in unit):
                raise DesignError(f"row {row_name}: unit {unit!r} is not [name, bottom, top]")
        resistor_rows.append((row_name, [list(unit) for unit in units]))

    return Reference(name=cell, ports=tuple(ports), core=core, core_nets=dict(core_nets),
                     mos_rows=tuple(mos_rows), resistor_rows=tuple(resistor_rows),
                     width=width, length=length, bends=bends, capacitors=tuple(capacitors))
