# ----------------------------------------------------------------------------
# design.py   sized description of the cells, written as JSON
# ----------------------------------------------------------------------------

import json
import pathlib
from dataclasses import dataclass

from pocogap import placement

GRID = 5e-9
CORE_PORTS = ("CA", "CB", "B", "EA", "EB", "ER", "VSS")
HBT_NETS = {
    "A": {"C": "CA", "B": "B", "E": "EA"},
    "B": {"C": "CB", "B": "B", "E": "EB"},
    "D": {"C": "VSS", "B": "VSS", "E": "VSS"},
}


# Full reference
REFERENCE_CELL  = "brokaw"
REFERENCE_PORTS = ("VDD", "VSS", "EN", "VREF", "VSENSE", "TRIM0", "TRIM1", "TRIM2", "TRIM3")
CORE_INSTANCE   = "XCORE"
NMOS            = "sg13_hv_nmos"
PMOS            = "sg13_hv_pmos"
CAPACITOR       = "cap_cmim"
PINS            = {NMOS: ("d", "g", "s", "b"), PMOS: ("d", "g", "s", "b"),
                   CAPACITOR: ("plus", "minus")}

# Name, kit device, nets in pin order, size role in the design file
REFERENCE_DEVICES = (
    ("MPA", PMOS, ("XA", "XA", "VDD", "VDD"), "mirror"),
    ("MPB", PMOS, ("XB", "XA", "VDD", "VDD"), "mirror"),
    ("MCA", NMOS, ("XA", "VC", "CA", "VSS"), "cascode"),
    ("MCB", NMOS, ("XB", "VC", "CB", "VSS"), "cascode"),
    ("MP4", PMOS, ("VC", "XA", "VDD", "VDD"), "cascode_bias"),
    # MNB's source is on the sense side, so that a probe between VREF and
    # VSENSE breaks the path through the cascode gates as well.
    ("MNB", NMOS, ("VC", "VC", "VSENSE", "VSS"), "cascode_diode"),
    ("MPC", PMOS, ("VSS", "XA", "VC", "VDD"), "clamp"),
    ("MP3", PMOS, ("NB", "XA", "VDD", "VDD"), "sink_bias"),
    ("MN3", NMOS, ("NB", "NB", "VSS", "VSS"), "sink_diode"),
    ("MN2", NMOS, ("VREF", "NB", "VSS", "VSS"), "sink"),
    ("MP2", PMOS, ("VREF", "XB", "VDD", "VDD"), "output"),
    ("MIP", PMOS, ("ENB", "EN", "VDD", "VDD"), "enable"),
    ("MIN", NMOS, ("ENB", "EN", "VSS", "VSS"), "enable"),
    ("MEA", PMOS, ("XA", "EN", "VDD", "VDD"), "enable"),
    ("MEB", PMOS, ("XB", "EN", "VDD", "VDD"), "enable"),
    ("MER", NMOS, ("VREF", "ENB", "VSS", "VSS"), "enable"),
    ("MEN", NMOS, ("NB", "ENB", "VSS", "VSS"), "enable"),
    ("MEC", NMOS, ("VC", "ENB", "VSS", "VSS"), "enable"),
    ("MSX", NMOS, ("XB", "XA", "SX", "VSS"), "startup"),
    ("MSE", NMOS, ("SX", "EN", "VC", "VSS"), "startup"),
)

# Trim sections from ER's side down to VSS, most significant bit first. The
# section of bit b holds 2^b/8 of a unit, made of 8/2^b parallel units, and a
# high bit bypasses it.
TRIM_BITS = (3, 2, 1, 0)
TRIM_NETS = ("T3", "T2", "T1", "T0", "VSS")
TRIM_FULL = 8


class DesignError(Exception):
    pass


@dataclass(frozen=True)
class HbtArray:
    device: str
    rows: tuple
    nets: dict


@dataclass(frozen=True)
class ResistorString:
    name: str
    start: str
    end: str


@dataclass(frozen=True)
class ResistorRow:
    device: str
    width: float
    length: float
    units: tuple
    strings: tuple


@dataclass(frozen=True)
class Section:
    series: int      # rungs in series
    parallel: int    # unit sections in parallel in each rung

    @property
    def units(self):
        return self.series / self.parallel

    @property
    def count(self):
        return self.series * self.parallel


@dataclass(frozen=True)
class Split:
    whole: int       # unit sections in series
    odd: Section     # or None

    @property
    def units(self):
        return self.whole + (self.odd.units if self.odd else 0.0)

    @property
    def count(self):
        return self.whole + (self.odd.count if self.odd else 0)

    def spread_terms(self):
        # sum of (value^2 / units) over the sections, in units
        return self.whole + (self.odd.units ** 2 / self.odd.count if self.odd else 0.0)


@dataclass(frozen=True)
class Reference:
    r2: Split        # fixed units in the core and the odd section to T3
    ra: Split
    rb: Split
    figures: dict


@dataclass(frozen=True)
class CoreCell:
    ports: tuple
    hbt: HbtArray
    resistor: ResistorRow
    figures: dict


def snap(length):
    return round(round(length / GRID) * GRID, 12)


def series_nets(units, name, start, end):
    # (unit index, first net, second net) of one string, left to right
    places = [index for index, unit in enumerate(units) if unit == name]
    last = len(places) - 1
    return [(index,
             start if order == 0 else f"{name}_{order}",
             end if order == last else f"{name}_{order + 1}")
            for order, index in enumerate(places)]


def pcell_length(length):
    # PCell parameters are strings in um
    microns = round(snap(length) * 1e6, 3)
    return f"{microns:.3f}".rstrip("0").rstrip(".") + "u"


def spice_length(text):
    if not isinstance(text, str) or not text.endswith("u"):
        raise DesignError(f"length {text!r} is not a PCell string in um")
    try:
        microns = float(text[:-1])
    except ValueError:
        raise DesignError(f"length {text!r} is not a number of um") from None
    if not microns > 0:
        raise DesignError(f"length {text!r} must be positive")
    return f"{text[:-1]}e-6"


# ============================================================================
# Description
# ============================================================================

def core_cell(spec, qa_count, r1_units, r2_units, unit_w, unit_l, figures=None):
    try:
        rows = placement.hbt_rows(qa_count, spec.core.emitter_ratio)
        units = placement.resistor_units(r1_units, r2_units)
    except ValueError as error:
        raise DesignError(f"brokaw_core cannot be placed: {error}") from None

    return CoreCell(
        ports=CORE_PORTS,
        hbt=HbtArray(device="npn13G2", rows=tuple(rows), nets=HBT_NETS),
        resistor=ResistorRow(
            device=spec.resistor.device,
            width=snap(unit_w),
            length=snap(unit_l),
            units=tuple(units),
            strings=(ResistorString("R1", "EB", "EA"),
                     ResistorString("R2", "EA", "ER"))),
        figures=figures or {})


def core_dict(cell):
    return {
        "ports": list(cell.ports),
        "hbt": {
            "device": cell.hbt.device,
            "params": {"Nx": "1"},
            "rows": list(cell.hbt.rows),
            "nets": cell.hbt.nets,
        },
        "resistor": {
            "device": cell.resistor.device,
            "params": {"w": pcell_length(cell.resistor.width),
                       "l": pcell_length(cell.resistor.length),
                       "b": "0"},
            "units": list(cell.resistor.units),
            "strings": [{"name": string.name, "from": string.start, "to": string.end}
                        for string in cell.resistor.strings],
        },
        "sizing": cell.figures,
    }


# ============================================================================
# Full reference
# ============================================================================

def trim_units(code):
    return sum(2 ** bit / TRIM_FULL for bit in TRIM_BITS if not code >> bit & 1)


def trim_spread_terms(code):
    # a section of v units holds 1/v parallel units
    return sum((2 ** bit / TRIM_FULL) ** 3 for bit in TRIM_BITS if not code >> bit & 1)


def spread_units(total, terms):
    # series count of single units whose sum has the same relative spread
    return total ** 2 / terms


def _group(name, start, end, section, length=None):
    group = {"name": name, "from": start, "to": end,
             "series": section.series, "parallel": section.parallel}
    if length is not None:
        group["l"] = pcell_length(length)
    return group


def split_groups(name, start, end, split):
    if not split.odd:
        return [_group(name, start, end, Section(split.whole, 1))]
    if not split.whole:
        return [_group(f"{name}O", start, end, split.odd)]
    joint = f"{name}X"
    return [_group(name, start, joint, Section(split.whole, 1)),
            _group(f"{name}O", joint, end, split.odd)]


def reference_groups(r2_odd, ra, rb, nulling_units, odd_length=None):
    # r2_odd: a Section, or with odd_length one unit-wide section of that length
    groups = [_group("RO", "ER", TRIM_NETS[0], r2_odd, odd_length)]
    for bit, upper, lower in zip(TRIM_BITS, TRIM_NETS, TRIM_NETS[1:]):
        groups.append(_group(f"RT{bit}", upper, lower, Section(1, TRIM_FULL // 2 ** bit)))
    groups.append(_group("RZ", "CZ", "VREF", Section(nulling_units, 1)))
    groups += split_groups("RA", "VSENSE", "B", ra)
    groups += split_groups("RB", "B", "VSS", rb)
    return groups


def _device(name, model, nets, width, length, fingers=None):
    params = {"w": pcell_length(width), "l": pcell_length(length)}
    if fingers is not None:
        params["ng"] = str(fingers)
    return {"name": name, "model": model, "nets": dict(zip(PINS[model], nets)),
            "params": params}


def _transistor(name, model, nets, size):
    device = _device(name, model, nets, size.width, size.length, size.fingers)
    if size.parts > 1:
        device["parts"] = size.parts
    return device


def reference_devices(spec, branch_current):
    # The clamp and the start-up are sized from the branch current (design
    # file, [devices]); the other devices keep their sizes.
    devices = [_transistor(name, model, nets, spec.devices[role].at(branch_current))
               for name, model, nets, role in REFERENCE_DEVICES]
    side = spec.compensation.cap_side
    devices.append(_device("CC", CAPACITOR, ("XB", "CZ"), side, side))
    side = spec.compensation.collector_cap_side
    devices.append(_device("CCA", CAPACITOR, ("CA", "VSS"), side, side))
    for bit, upper, lower in zip(TRIM_BITS, TRIM_NETS, TRIM_NETS[1:]):
        devices.append(_transistor(f"MT{bit}", NMOS, (upper, f"TRIM{bit}", lower, "VSS"),
                                   spec.devices["trim_switch"]))
    return devices


def reference_dict(spec, unit_w, unit_l, groups, branch_current, figures=None):
    # Described unplaced, floorplan.placed adds the rows and their dummies
    return {
        "ports": list(REFERENCE_PORTS),
        "instances": [{"name": CORE_INSTANCE, "cell": "brokaw_core",
                       "nets": {port: port for port in CORE_PORTS}}],
        "devices": reference_devices(spec, branch_current),
        "resistor": {
            "device": spec.resistor.device,
            "params": {"w": pcell_length(unit_w), "l": pcell_length(unit_l), "b": "0"},
            "groups": groups,
            "dummies": [],
        },
        "rows": {"mos": [], "resistor": []},
        "sizing": figures or {},
    }


def describe(spec, sizing, reference=None):
    # With the full reference, the core holds only the fixed units of R2
    r2_units = reference.r2.whole if reference else sizing.r2_units
    figures = {
        "qa_count":       sizing.qa_count,
        "qb_count":       sizing.qa_count * spec.core.emitter_ratio,
        "branch_current": sizing.branch_current,
        "dvbe":           sizing.dvbe,
        "gain":           sizing.gain,
        "r1_ohms":        sizing.r1,
        "r2_ohms":        float(f"{r2_units * sizing.unit_ohms:.6g}"),
        "unit_ohms":      sizing.unit_ohms,
        "r1_units":       sizing.r1_units,
        "r2_units":       r2_units,
        "sigma_total":    sizing.sigma_total,
    }
    cell = core_cell(spec, sizing.qa_count, sizing.r1_units, r2_units,
                     sizing.unit_w, sizing.unit_l, figures)
    cells = {"brokaw_core": core_dict(cell)}
    if reference:
        groups = reference_groups(reference.r2.odd, reference.ra, reference.rb,
                                  spec.compensation.nulling_units)
        cells[REFERENCE_CELL] = reference_dict(spec, sizing.unit_w, sizing.unit_l, groups,
                                               sizing.branch_current, reference.figures)
    return {"kit": spec.kit, "cells": cells}


def write_description(description, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(description, sort_keys=True, indent=1) + "\n")


def read_description(path):
    path = pathlib.Path(path)
    try:
        description = json.loads(path.read_text())
    except OSError as error:
        raise DesignError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise DesignError(f"{path}: garbled description ({error})") from None
    if not isinstance(description, dict) or "cells" not in description:
        raise DesignError(f"{path}: no 'cells' in the description")
    return description
