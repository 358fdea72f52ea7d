# ----------------------------------------------------------------------------
# design.py   sized description of the cells, written as JSON
# ----------------------------------------------------------------------------

import json
import pathlib
from dataclasses import dataclass

GRID = 5e-9
CORE_PORTS = ("CA", "CB", "B", "EA", "EB", "ER", "VSS")
HBT_NETS = {
    "A": {"C": "CA", "B": "B", "E": "EA"},
    "B": {"C": "CB", "B": "B", "E": "EB"},
    "D": {"C": "VSS", "B": "VSS", "E": "VSS"},
}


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


# ============================================================================
# Description
# ============================================================================

def core_cell(spec, qa_count, r1_units, r2_units, unit_w, unit_l, figures=None):
    from pocogap import placement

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


def describe(spec, sizing):
    figures = {
        "qa_count":       sizing.qa_count,
        "qb_count":       sizing.qa_count * spec.core.emitter_ratio,
        "branch_current": sizing.branch_current,
        "dvbe":           sizing.dvbe,
        "gain":           sizing.gain,
        "r1_ohms":        sizing.r1,
        "r2_ohms":        sizing.r2,
        "unit_ohms":      sizing.unit_ohms,
        "r1_units":       sizing.r1_units,
        "r2_units":       sizing.r2_units,
        "sigma_total":    sizing.sigma_total,
    }
    cell = core_cell(spec, sizing.qa_count, sizing.r1_units, sizing.r2_units,
                     sizing.unit_w, sizing.unit_l, figures)
    return {"kit": spec.kit, "cells": {"brokaw_core": core_dict(cell)}}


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
