# ----------------------------------------------------------------------------
# spec.py   specification and design choices as frozen dataclasses
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import re
import tomllib
from dataclasses import dataclass

from pocogap import kit

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ZERO_CELSIUS = 273.15

# The kit gives -40 C to +125 C as the valid temperature range of the npn13G2
# model (SPICE-Parameter HBT-Transistor (nom.), Valid range for model) and
# states none for the hv MOS, rppd and cap_cmim models, so every corner must
# lie inside it.
TEMP_RANGE = (-40.0, 125.0)

# The zero-drift VB of npn13G2 lies near 1.04 V, and the divider can only
# lift VB, so a core that cannot reach this band cannot reach the window.
VB_RANGE = (0.95, 1.15)

# Sizes of the full reference's devices, one entry each in [devices]
DEVICE_ROLES = ("mirror", "cascode", "cascode_bias", "cascode_diode", "clamp", "sink_bias",
                "sink_diode", "sink", "output", "enable", "startup", "trim_switch")


# Keys of a [[spec]] row, as the sign-off reads them
ROW_KEYS = ("name", "cell", "figure", "min", "max", "unit", "about", "stretch", "at",
            "corners", "reason", "samples", "statistic", "out_of_reach")
STATISTICS = ("worst", "mean", "sigma", "sigma/mean", "3sigma")
ROW_NAME = re.compile(r"[A-Za-z0-9_.+-]+", re.ASCII)
FIGURE = re.compile(r"\$?[A-Za-z0-9_+-]+\.\w+", re.ASCII)
CONDITION = re.compile(r"[A-Za-z_]\w*", re.ASCII)

# Rows the sizing reads, with the limits each must give
SIZING_ROWS = {
    "vref_27":         ("min", "max"),
    "drift":           ("max",),
    "supply_current":  ("max",),
    "hbt_vce":         ("max",),
    "mc_spread":       ("max",),
    "core_dvbe_error": ("max",),
}


class SpecError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    res: str
    cap: str
    hbt: str
    vdd: float
    temp: float


@dataclass(frozen=True)
class Row:
    name: str
    cell: str
    figure: str
    minimum: float | None
    maximum: float | None
    unit: str
    stretch: bool
    corners: tuple          # corner names, every corner of the table by default
    samples: int | None
    statistic: str | None
    at: dict                # condition -> tuple of values, every combination
    about: str

    @property
    def bench(self):
        return self.figure.split(".", 1)[0]

    @property
    def measure(self):
        return self.figure.split(".", 1)[1]


@dataclass(frozen=True)
class CoreChoice:
    emitter_ratio: int
    branch_current: float
    branch_current_min: float
    qa_candidates: tuple


@dataclass(frozen=True)
class ResistorChoice:
    device: str
    r1_units: int
    r2_units_max: int
    unit_area_min: float
    width_step: float
    odd_units_max: int


@dataclass(frozen=True)
class OutputChoice:
    vref_target: float
    divider_current: float


# A scaled device's width is rounded up to this step
WIDTH_STEP = 10e-9


@dataclass(frozen=True)
class DeviceSize:
    width: float
    length: float
    fingers: int
    parts: int = 1          # kit instances in parallel, each of width / parts
    at_current: float = None  # branch current that the width is given for
    power: float = None       # the width grows as (current / at_current) ** power

    def at(self, current):
        """The size at a branch current: a scaled device is widened above
        at_current by (current / at_current) ** power, rounded up to
        WIDTH_STEP, and never narrowed below its width."""
        if self.at_current is None or current <= self.at_current:
            return self
        steps = math.ceil(self.width * (current / self.at_current) ** self.power / WIDTH_STEP
                          - 1e-6)
        return dataclasses.replace(self, width=steps * WIDTH_STEP)


@dataclass(frozen=True)
class CompensationChoice:
    cap_side: float
    nulling_units: int
    collector_cap_side: float


@dataclass(frozen=True)
class Spec:
    kit: str
    kit_root: pathlib.Path
    corners: tuple
    vref_min: float
    vref_max: float
    drift_max: float
    supply_max: float
    vce_max: float
    spread_max: float
    dvbe_error_max: float
    core: CoreChoice
    resistor: ResistorChoice
    output: OutputChoice
    devices: dict           # role -> DeviceSize
    compensation: CompensationChoice
    rows: tuple             # every [[spec]] row, in file order
    limits_path: pathlib.Path

    def row(self, name):
        for row in self.rows:
            if row.name == name:
                return row
        raise SpecError(f"{self.limits_path}: missing [[spec]] row '{name}'")

    @property
    def typical(self):
        for corner in self.corners:
            if is_typical(corner):
                return corner
        raise SpecError("no corner is typical")

    @property
    def hot_temp(self):
        return max(corner.temp for corner in self.corners)

    @property
    def cold_temp(self):
        return min(corner.temp for corner in self.corners)


def is_typical(corner):
    return (corner.process == kit.TYPICAL_PROCESS
            and corner.res == corner.cap == corner.hbt == kit.TYPICAL)


def thermal_voltage(temp_celsius):
    return BOLTZMANN * (temp_celsius + ZERO_CELSIUS) / CHARGE


# ============================================================================
# Readers
# ============================================================================

def _read_toml(path):
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: malformed TOML ({error})") from None


def _get(table, key, kind, where):
    if key not in table:
        raise SpecError(f"{where}: missing key '{key}'")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if kind is int and isinstance(value, bool):
        raise SpecError(f"{where}: '{key}' must be an integer, not {value!r}")
    if not isinstance(value, kind):
        raise SpecError(f"{where}: '{key}' must be {kind.__name__}, not {value!r}")
    return value


def _positive(value, key, where):
    if not value > 0:
        raise SpecError(f"{where}: '{key}' must be positive, not {value!r}")
    return value


def _table(document, key, where):
    table = document.get(key)
    if not isinstance(table, dict):
        raise SpecError(f"{where}: missing table [{key}]")
    return table


def _kit_root(name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SpecError("PDK_ROOT is not set, so the kit cannot be found")
    root = pathlib.Path(pdk_root) / name
    if not root.is_dir():
        raise SpecError(f"kit '{name}' is not installed (no folder {root})")
    return root


# ============================================================================
# Specification rows
# ============================================================================

def _is_number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _text(entry, key, here, default=""):
    if key not in entry:
        return default
    value = entry[key]
    if not isinstance(value, str):
        raise SpecError(f"{here}: '{key}' must be a string, not {value!r}")
    return value


def _limit(entry, key, here):
    if key not in entry:
        return None
    value = entry[key]
    if not _is_number(value):
        raise SpecError(f"{here}: '{key}' must be a finite number, not {value!r}")
    return float(value)


def _row_corners(entry, here, names):
    reason = _text(entry, "reason", here)
    if "corners" not in entry:
        return names
    listed = entry["corners"]
    if (not isinstance(listed, list) or not listed
            or not all(isinstance(name, str) for name in listed)):
        raise SpecError(f"{here}: 'corners' must be a non-empty list of corner names, "
                        f"not {listed!r}")
    for name in listed:
        if name not in names:
            raise SpecError(f"{here}: 'corners' = {listed!r} names '{name}', which is no "
                            f"corner of the table ({', '.join(names)})")
    if len(set(listed)) < len(listed):
        raise SpecError(f"{here}: 'corners' = {listed!r} names a corner twice")
    if not reason.strip():
        raise SpecError(f"{here}: 'corners' = {listed!r} needs a 'reason' beside it")
    return tuple(listed)


def _mismatch(entry, here):
    samples = entry.get("samples")
    if samples is not None and (isinstance(samples, bool) or not isinstance(samples, int)
                                or samples < 2):
        raise SpecError(f"{here}: 'samples' must be a whole number of 2 or more, "
                        f"not {samples!r}")
    statistic = entry.get("statistic")
    if statistic is None:
        return samples, None
    if not isinstance(statistic, str) or statistic not in STATISTICS:
        raise SpecError(f"{here}: 'statistic' must be one of {', '.join(STATISTICS)}, "
                        f"not {statistic!r}")
    if samples is None:
        raise SpecError(f"{here}: 'statistic' = {statistic!r} needs 'samples' beside it")
    return samples, statistic


def _conditions(entry, here):
    table = entry.get("at", {})
    if not isinstance(table, dict):
        raise SpecError(f"{here}: 'at' must be a table, not {table!r}")
    conditions = {}
    for key, given in table.items():
        if not CONDITION.fullmatch(key):
            raise SpecError(f"{here}: 'at' key {key!r} is not a parameter name")
        values = given if isinstance(given, list) else [given]
        if not values or not all(_is_number(value) or isinstance(value, str)
                                 for value in values):
            raise SpecError(f"{here}: 'at.{key}' must be a number, a string or a non-empty "
                            f"list of them, not {given!r}")
        conditions[key] = tuple(float(value) if _is_number(value) else value
                                for value in values)

    # Corner conditions
    if "vdd" in conditions:
        if not all(isinstance(value, float) and value > 0 for value in conditions["vdd"]):
            raise SpecError(f"{here}: 'at.vdd' must be positive numbers in V, "
                            f"not {table['vdd']!r}")
    if "temp" in conditions:
        _check_temps(conditions["temp"], table["temp"], here)
    return conditions


def _check_temps(temps, given, here):
    low, high = TEMP_RANGE
    if not all(isinstance(temp, float) for temp in temps):
        raise SpecError(f"{here}: 'at.temp' must be numbers in C, not {given!r}")
    for temp in temps:
        if not low <= temp <= high:
            raise SpecError(f"{here}: 'at.temp' = {given!r} holds {temp:g} C, outside "
                            f"{low:g} C to {high:g} C, the range of the kit's models")
    if temps[-1] < temps[0]:
        raise SpecError(f"{here}: 'at.temp' = {given!r} is reversed, write it rising")
    if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
        raise SpecError(f"{here}: 'at.temp' = {given!r} does not rise throughout")


def _spec_row(entry, index, where, names):
    here = f"{where}: [[spec]] row {index}"
    if not isinstance(entry, dict):
        raise SpecError(f"{here}: not a table")
    if "name" not in entry:
        raise SpecError(f"{here}: missing key 'name'")
    name = entry["name"]
    if not isinstance(name, str) or not ROW_NAME.fullmatch(name):
        raise SpecError(f"{here}: 'name' must be letters, digits and _ . + -, not {name!r}")
    here = f"{where}: [[spec]] row '{name}'"

    unknown = [key for key in entry if key not in ROW_KEYS]
    if unknown:
        raise SpecError(f"{here}: unknown key '{unknown[0]}' = {entry[unknown[0]]!r}")
    if "figure" not in entry:
        raise SpecError(f"{here}: missing key 'figure'")
    figure = _text(entry, "figure", here)
    if not FIGURE.fullmatch(figure):
        raise SpecError(f"{here}: 'figure' must read BENCH.NAME or CELL.area_um2, "
                        f"not {figure!r}")

    # Limits
    minimum = _limit(entry, "min", here)
    maximum = _limit(entry, "max", here)
    if minimum is None and maximum is None:
        raise SpecError(f"{here}: needs a 'min' or a 'max', or both")
    if minimum is not None and maximum is not None and minimum > maximum:
        raise SpecError(f"{here}: 'min' = {minimum:g} lies above 'max' = {maximum:g}")

    stretch = entry.get("stretch", False)
    if not isinstance(stretch, bool):
        raise SpecError(f"{here}: 'stretch' must be true or false, not {stretch!r}")
    out_of_reach = entry.get("out_of_reach", [])
    if not isinstance(out_of_reach, list):
        raise SpecError(f"{here}: 'out_of_reach' must be a list of records, "
                        f"not {out_of_reach!r}")
    samples, statistic = _mismatch(entry, here)
    return Row(name=name,
               cell=_text(entry, "cell", here),
               figure=figure,
               minimum=minimum,
               maximum=maximum,
               unit=_text(entry, "unit", here),
               stretch=stretch,
               corners=_row_corners(entry, here, names),
               samples=samples,
               statistic=statistic,
               at=_conditions(entry, here),
               about=_text(entry, "about", here))


def _rows(limits, where, corners):
    entries = limits.get("spec")
    if not isinstance(entries, list) or not entries:
        raise SpecError(f"{where}: no [[spec]] rows")
    names = tuple(corner.name for corner in corners)
    rows = []
    for index, entry in enumerate(entries):
        row = _spec_row(entry, index + 1, where, names)
        if any(earlier.name == row.name for earlier in rows):
            raise SpecError(f"{where}: [[spec]] row {index + 1}: 'name' = '{row.name}' "
                            f"repeats an earlier row")
        rows.append(row)
    return tuple(rows)


def _sizing_rows(rows, where):
    found = {row.name: row for row in rows}
    for name, keys in SIZING_ROWS.items():
        if name not in found:
            raise SpecError(f"{where}: missing [[spec]] row '{name}', which the sizing reads")
        row = found[name]
        here = f"{where}: [[spec]] row '{name}'"
        for key in keys:
            if (row.minimum if key == "min" else row.maximum) is None:
                raise SpecError(f"{here}: missing key '{key}', which the sizing reads")
        if name != "vref_27" and not row.maximum > 0:
            raise SpecError(f"{here}: 'max' must be positive, not {row.maximum:g}")
    return found


# ============================================================================
# Specification
# ============================================================================

def _optional(table, key, kind, where, default):
    if key not in table:
        return default
    return _get(table, key, kind, where)


def _corners(limits, where, kit_root):
    rows = limits.get("corner")
    if not isinstance(rows, list) or not rows:
        raise SpecError(f"{where}: no [[corner]] entries")
    try:
        libraries = kit.corner_libraries(kit_root)
    except kit.KitError as error:
        raise SpecError(f"{where}: the corners cannot be checked, {error}") from None

    corners = []
    low, high = TEMP_RANGE
    for index, row in enumerate(rows):
        here = f"{where}: corner {index + 1}"
        if not isinstance(row, dict):
            raise SpecError(f"{here}: not a table")
        corner = Corner(
            name=_get(row, "name", str, here),
            process=_get(row, "process", str, here),
            res=_optional(row, "res", str, here, kit.TYPICAL),
            cap=_optional(row, "cap", str, here, kit.TYPICAL),
            hbt=_optional(row, "hbt", str, here, kit.TYPICAL),
            vdd=_get(row, "vdd", float, here),
            temp=_get(row, "temp", float, here))
        here = f"{where}: corner '{corner.name}'"
        _positive(corner.vdd, "vdd", here)
        if not low <= corner.temp <= high:
            raise SpecError(f"{here}: temp {corner.temp:g} C lies outside {low:g} C to "
                            f"{high:g} C, the range of the kit's models")
        try:
            kit.corner_sections(kit_root, corner, libraries=libraries)
        except kit.KitError as error:
            raise SpecError(f"{where}: {error}") from None
        corners.append(corner)

    if not any(is_typical(corner) for corner in corners):
        raise SpecError(f"{where}: no corner is typical (process '{kit.TYPICAL_PROCESS}', "
                        f"res, cap and hbt '{kit.TYPICAL}'), and sizing runs at that corner")
    return tuple(corners)


def _core(design, where):
    table = _table(design, "core", where)
    here = f"{where} [core]"
    candidates = _get(table, "qa_candidates", list, here)
    if not candidates or any(not isinstance(k, int) or k < 1 for k in candidates):
        raise SpecError(f"{here}: 'qa_candidates' must list positive integers")
    ratio = _get(table, "emitter_ratio", int, here)
    if ratio < 2:
        raise SpecError(f"{here}: 'emitter_ratio' must be 2 or more, not {ratio}")
    current = _positive(_get(table, "branch_current", float, here), "branch_current", here)
    current_min = _positive(_optional(table, "branch_current_min", float, here, current),
                            "branch_current_min", here)
    if current_min > current:
        raise SpecError(f"{here}: 'branch_current_min' {current_min:g} A lies above "
                        f"branch_current {current:g} A")
    return CoreChoice(
        emitter_ratio=ratio,
        branch_current=current,
        branch_current_min=current_min,
        qa_candidates=tuple(sorted(set(candidates))))


def _resistor(design, where):
    table = _table(design, "resistor", where)
    here = f"{where} [resistor]"
    choice = ResistorChoice(
        device=_get(table, "device", str, here),
        r1_units=_positive(_get(table, "r1_units", int, here), "r1_units", here),
        r2_units_max=_positive(_get(table, "r2_units_max", int, here),
                               "r2_units_max", here),
        unit_area_min=_positive(_get(table, "unit_area_min", float, here),
                                "unit_area_min", here),
        width_step=_positive(_get(table, "width_step", float, here),
                             "width_step", here),
        odd_units_max=_positive(_get(table, "odd_units_max", int, here),
                                "odd_units_max", here))
    if choice.device != "rppd":
        raise SpecError(f"{here}: device '{choice.device}' is not drawn, only rppd")
    return choice


def _output(design, where):
    table = _table(design, "output", where)
    here = f"{where} [output]"
    return OutputChoice(
        vref_target=_get(table, "vref_target", float, here),
        divider_current=_positive(_get(table, "divider_current", float, here),
                                  "divider_current", here))


def _devices(design, where):
    table = _table(design, "devices", where)
    sizes = {}
    for role in DEVICE_ROLES:
        here = f"{where} [devices] {role}"
        entry = _get(table, role, dict, f"{where} [devices]")
        fingers = _optional(entry, "ng", int, here, 1)
        parts = _optional(entry, "parts", int, here, 1)
        scaled = [key for key in ("at_current", "power") if key in entry]
        if len(scaled) == 1:
            other = "power" if scaled == ["at_current"] else "at_current"
            raise SpecError(f"{here}: '{scaled[0]}' needs '{other}'")
        at_current = power = None
        if scaled:
            at_current = _positive(_get(entry, "at_current", float, here), "at_current", here)
            power = _positive(_get(entry, "power", float, here), "power", here)
        unknown = sorted(set(entry) - {"w", "l", "ng", "parts", "at_current", "power"})
        if unknown:
            raise SpecError(f"{here}: unknown key '{unknown[0]}'")
        sizes[role] = DeviceSize(width=_positive(_get(entry, "w", float, here), "w", here),
                                 length=_positive(_get(entry, "l", float, here), "l", here),
                                 fingers=_positive(fingers, "ng", here),
                                 parts=_positive(parts, "parts", here),
                                 at_current=at_current, power=power)
    unknown = sorted(set(table) - set(DEVICE_ROLES))
    if unknown:
        raise SpecError(f"{where} [devices]: unknown device '{unknown[0]}'")
    return sizes


def _compensation(design, where):
    table = _table(design, "compensation", where)
    here = f"{where} [compensation]"
    return CompensationChoice(
        cap_side=_positive(_get(table, "cap_side", float, here), "cap_side", here),
        nulling_units=_positive(_get(table, "nulling_units", int, here),
                                "nulling_units", here),
        collector_cap_side=_positive(_get(table, "collector_cap_side", float, here),
                                     "collector_cap_side", here))


def load_spec(limits_path, design_path):
    limits = _read_toml(limits_path)
    design = _read_toml(design_path)
    where_limits = str(limits_path)
    where_design = str(design_path)

    kit_name = _get(limits, "kit", str, where_limits)
    design_kit = _get(design, "kit", str, where_design)
    if design_kit != kit_name:
        raise SpecError(f"{where_design}: kit '{design_kit}' differs from the "
                        f"specification's kit '{kit_name}'")
    kit_root = _kit_root(kit_name)

    corners = _corners(limits, where_limits, kit_root)
    rows = _rows(limits, where_limits, corners)
    sizing_rows = _sizing_rows(rows, where_limits)
    spec = Spec(
        kit=kit_name,
        kit_root=kit_root,
        corners=corners,
        vref_min=sizing_rows["vref_27"].minimum,
        vref_max=sizing_rows["vref_27"].maximum,
        drift_max=sizing_rows["drift"].maximum,
        supply_max=sizing_rows["supply_current"].maximum,
        vce_max=sizing_rows["hbt_vce"].maximum,
        spread_max=sizing_rows["mc_spread"].maximum,
        dvbe_error_max=sizing_rows["core_dvbe_error"].maximum,
        core=_core(design, where_design),
        resistor=_resistor(design, where_design),
        output=_output(design, where_design),
        devices=_devices(design, where_design),
        compensation=_compensation(design, where_design),
        rows=rows,
        limits_path=pathlib.Path(limits_path))

    _check_feasible(spec, where_design)
    return spec


def _check_feasible(spec, where):
    # VREF = VB (1 + Ra/Rb) with Ra/Rb >= 0, so the divider can only lift VB.
    # A target outside the window, or a core that cannot lift VB to the band
    # of zero drift, is infeasible.
    if not spec.vref_min <= spec.output.vref_target <= spec.vref_max:
        raise SpecError(f"{where}: vref_target {spec.output.vref_target} V lies outside "
                        f"the VREF window {spec.vref_min} V to {spec.vref_max} V")
    ratio = spec.core.emitter_ratio
    gain_max = 2.0 * spec.resistor.r2_units_max / spec.resistor.r1_units
    dvbe = thermal_voltage(27.0) * math.log(ratio)
    # VBE of the QA device at the design density stays below about 0.7 V, so
    # the PTAT part must supply the rest of the zero-drift VB.
    ptat_needed = VB_RANGE[0] - 0.7
    if gain_max * dvbe < ptat_needed:
        raise SpecError(f"{where}: emitter_ratio {ratio} with R2 at most "
                        f"{spec.resistor.r2_units_max} of {spec.resistor.r1_units} R1 units "
                        f"gives at most {1e3 * gain_max * dvbe:.0f} mV of PTAT voltage, so VB "
                        f"cannot reach {VB_RANGE[0]} V and VREF cannot reach its window")
