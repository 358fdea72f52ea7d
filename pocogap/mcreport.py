# ----------------------------------------------------------------------------
# mcreport.py   Monte Carlo VREF spread against the analytic budget
# ----------------------------------------------------------------------------

import csv
import json
import math
import os
import pathlib
import re
import statistics
import tomllib
from dataclasses import dataclass

from pocogap import budget, kit

FIGURE  = "mc.vref"
MIRROR  = "sg13_hv_pmos"
COLUMNS = ("row", "where", "value", "netlist")

SAMPLE    = re.compile(r"(\S+) sample (\d+)")
STATISTIC = re.compile(r"(\S+), (sigma/mean|sigma|mean|3sigma) of (\d+) samples")

# Budget inputs in the figures file, each a path of keys. Lengths in m.
FIGURE_KEYS = {
    "kit":           ("kit",),
    "qa_count":      ("qa_count",),
    "emitter_ratio": ("emitter_ratio",),
    "gain":          ("gain",),
    "vb":            ("vb",),
    "unit_w":        ("unit_w",),
    "unit_l":        ("unit_l",),
    "r1_units":      ("r1_units",),
    "r2_units":      ("r2_units",),
    "ra_units":      ("ra_units",),
    "rb_units":      ("rb_units",),
    "mirror_w":      ("mirror_w",),
    "mirror_l":      ("mirror_l",),
    "mirror_vov":    ("mirror_vov",),
}


class ReportError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    temp: float
    netlist: str
    values: tuple           # V, in sample order
    statistics: tuple       # (statistic, samples, value) rows of the sign-off

    @property
    def count(self):
        return len(self.values)

    @property
    def mean(self):
        return statistics.mean(self.values)

    @property
    def sigma(self):
        return statistics.stdev(self.values)

    @property
    def spread(self):
        return self.sigma / self.mean


# ============================================================================
# Configuration
# ============================================================================

def _toml(path):
    path = pathlib.Path(path)
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise ReportError(f"{path}: malformed TOML ({error})") from None


def _documents(path, root, depth=0):
    if depth > 8:
        raise ReportError(f"{path}: includes nest deeper than 8")
    document = _toml(root / path)
    documents = [(path, document)]
    included = document.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        documents += _documents(root / name, root, depth + 1)
    return documents


def read_config(path, root=".", figure=FIGURE):
    # Corner temperatures and the names of the rows of one figure. Included
    # paths are relative to the project's root, as for the sign-off.
    path, root = pathlib.Path(path), pathlib.Path(root)
    corners, rows = {}, []
    for where, document in _documents(path, root):
        for corner in document.get("corner", []):
            name, temp = corner.get("name"), corner.get("temp")
            if not isinstance(name, str) or isinstance(temp, bool) or not isinstance(temp, (int, float)):
                raise ReportError(f"{where}: a [[corner]] lacks a name or a temperature")
            corners[name] = float(temp)
        rows += [row["name"] for row in document.get("spec", [])
                 if row.get("figure") == figure and isinstance(row.get("name"), str)]
    if not corners:
        raise ReportError(f"{path}: no [[corner]] entries")
    if not rows:
        raise ReportError(f"{path}: no [[spec]] row has the figure {figure}")
    return corners, tuple(rows)


# ============================================================================
# Values
# ============================================================================

def _number(text, where):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise ReportError(f"{where}: value {text!r} is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: value is {text}")
    return value


def read_values(path, corners, rows, figure=FIGURE):
    path = pathlib.Path(path)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    samples, printed = {}, {}
    with handle:
        reader = csv.DictReader(handle)
        missing = [column for column in COLUMNS if column not in (reader.fieldnames or ())]
        if missing:
            raise ReportError(f"{path}: no column {', '.join(missing)}")
        for record in reader:
            where = f"{path} line {reader.line_num}"
            if None in record or any(record[column] is None for column in COLUMNS):
                raise ReportError(f"{where}: not {len(reader.fieldnames)} fields")
            if record["row"] not in rows:
                continue
            place = record["where"]
            value = _number(record["value"], where)
            match = SAMPLE.fullmatch(place)
            statistic = STATISTIC.fullmatch(place)
            if match:
                corner, index = match.group(1), int(match.group(2))
            elif statistic:
                corner = statistic.group(1)
            else:
                raise ReportError(f"{where}: cannot read the place {place!r}")
            if corner not in corners:
                raise ReportError(f"{where}: corner {corner} is not in the configuration")
            if statistic:
                printed.setdefault(corner, []).append(
                    (statistic.group(2), int(statistic.group(3)), value))
                continue
            key = (corner, index)
            if key in samples and samples[key][0] != value:
                raise ReportError(f"{where}: {corner} sample {index} appears twice, "
                                  f"with {samples[key][0]!r} and {value!r}")
            samples[key] = (value, record["netlist"])

    if not samples:
        found = "only statistics of rows " if printed else "no rows "
        raise ReportError(f"{path} holds {found}of figure {figure} ({', '.join(rows)}), "
                          f"no sample values")
    result = []
    for name, temp in corners.items():
        points = sorted((index, value, netlist) for (corner, index), (value, netlist)
                        in samples.items() if corner == name)
        if not points:
            continue
        if len(points) < 2:
            raise ReportError(f"{path}: {name} has {len(points)} sample, fewer than 2")
        netlists = sorted({netlist for _, _, netlist in points})
        if len(netlists) != 1:
            raise ReportError(f"{path}: {name} mixes the netlists {', '.join(netlists)}")
        corner = Corner(name=name, temp=temp, netlist=netlists[0],
                        values=tuple(value for _, value, _ in points),
                        statistics=tuple(printed.get(name, ())))
        if not corner.mean > 0:
            raise ReportError(f"{path}: the mean VREF at {name} is {corner.mean:.6g} V")
        result.append(corner)
    return tuple(result)


def compare(corner, tolerance=1e-6):
    # The sign-off's own statistic of the same samples, where it prints one
    found = {"mean": corner.mean, "sigma": corner.sigma, "sigma/mean": corner.spread}
    notes = []
    for statistic, count, value in corner.statistics:
        if statistic not in found:
            notes.append(f"{statistic} not compared")
            continue
        if count != corner.count:
            notes.append(f"{statistic} of {count} samples not compared")
            continue
        if not abs(value - found[statistic]) <= tolerance * abs(found[statistic]):
            raise ReportError(f"{corner.name}: the sign-off gives {statistic} {value:.6g}, "
                              f"the {count} samples give {found[statistic]:.6g}")
        notes.append(f"{statistic} agrees")
    return notes


# ============================================================================
# Budget inputs
# ============================================================================

def _figure(document, name, where):
    value = document
    for key in FIGURE_KEYS[name]:
        if not isinstance(value, dict) or key not in value:
            raise ReportError(f"{where}: no figure {'.'.join(FIGURE_KEYS[name])}")
        value = value[key]
    return value


def read_figures(path):
    path = pathlib.Path(path)
    try:
        document = json.loads(path.read_text())
    except OSError as error:
        raise ReportError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: garbled JSON ({error})") from None
    figures = {name: _figure(document, name, path) for name in FIGURE_KEYS}
    if not isinstance(figures["kit"], str):
        raise ReportError(f"{path}: kit {figures['kit']!r} is not a name")
    for name, value in figures.items():
        if name != "kit" and (isinstance(value, bool) or not isinstance(value, (int, float))):
            raise ReportError(f"{path}: figure {name} = {value!r} is not a number")
    return figures


def kit_root(name):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ReportError("PDK_ROOT is not set, so the kit cannot be found")
    return pathlib.Path(pdk_root) / name


def budget_inputs(figures):
    root = kit_root(figures["kit"])
    hbt = kit.read_hbt(root)
    rppd = kit.read_rppd(root)
    mos = kit.read_mos(root, MIRROR)
    for name in ("unit_w", "unit_l", "mirror_vov"):
        if not figures[name] > 0:
            raise ReportError(f"figure {name} = {figures[name]!r} must be positive")
    return budget.Inputs(
        nf=hbt.nf, area_sigma=hbt.area_sigma,
        gain=figures["gain"], ratio=figures["emitter_ratio"], qa_count=figures["qa_count"],
        vb=figures["vb"], unit_sigma=rppd.sigma(figures["unit_w"], figures["unit_l"]),
        r1_units=figures["r1_units"], r2_units=figures["r2_units"],
        ra_units=figures["ra_units"], rb_units=figures["rb_units"],
        a_vt=mos.a_vt, a_beta=mos.a_beta, sigma_w=mos.sigma_w, sigma_l=mos.sigma_l,
        mirror_w=figures["mirror_w"], mirror_l=figures["mirror_l"],
        gm_over_id=budget.strong_inversion_gm(figures["mirror_vov"]))


# ============================================================================
# Report
# ============================================================================

def table(corners, budgets):
    lines = ["| Corner | Temp | Netlist | Samples | Mean | Sigma | Least | Greatest "
             "| Sigma/mean | 3 sigma/mean | Analytic sigma/mean | Measured/analytic |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for corner, spread in zip(corners, budgets):
        lines.append(
            f"| {corner.name} | {corner.temp:g} C | {corner.netlist} | {corner.count} "
            f"| {corner.mean:.5f} V | {1e3 * corner.sigma:.3f} mV | {min(corner.values):.5f} V "
            f"| {max(corner.values):.5f} V | {100 * corner.spread:.3f} % "
            f"| {300 * corner.spread:.3f} % | {100 * spread.total:.3f} % "
            f"| {corner.spread / spread.total:.3f} |")
    lines += ["", "| Corner | HBT | R2/R1 | Mirror | Divider | Total |",
              "|---|---|---|---|---|---|"]
    for corner, spread in zip(corners, budgets):
        lines.append(f"| {corner.name} | {100 * spread.hbt:.3f} % | {100 * spread.ratio:.3f} % "
                     f"| {100 * spread.mirror:.3f} % | {100 * spread.divider:.3f} % "
                     f"| {100 * spread.total:.3f} % |")
    return "\n".join(lines)


def histogram(corner, spread, path):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    figure, axes = pyplot.subplots(figsize=(6.0, 4.0), dpi=100)
    bins = min(50, max(5, round(math.sqrt(corner.count))))
    axes.hist(corner.values, bins=bins, density=True, color="0.7", edgecolor="0.3",
              label=f"{corner.count} samples, sigma/mean {100 * corner.spread:.3f} %")

    # Normal curve of the analytic sigma about the measured mean
    sigma = spread.total * corner.mean
    low, high = min(corner.values), max(corner.values)
    low, high = min(low, corner.mean - 4 * sigma), max(high, corner.mean + 4 * sigma)
    points = [low + (high - low) * index / 200 for index in range(201)]
    if sigma > 0:
        density = [math.exp(-0.5 * ((x - corner.mean) / sigma) ** 2)
                   / (sigma * math.sqrt(2 * math.pi)) for x in points]
        axes.plot(points, density, color="black",
                  label=f"analytic sigma/mean {100 * spread.total:.3f} %")
    axes.set_xlabel("VREF (V)")
    axes.set_ylabel("density (1/V)")
    axes.set_title(f"{FIGURE} at {corner.name}, {corner.temp:g} C, {corner.netlist}")
    axes.legend(fontsize="small")
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, format="png")
    pyplot.close(figure)
    return path


def report(values, config, figures, plots, root="."):
    corner_temps, rows = read_config(config, root)
    corners = read_values(values, corner_temps, rows)
    inputs = budget_inputs(read_figures(figures))
    budgets = [budget.spread(inputs, corner.temp) for corner in corners]
    notes = [(corner.name, compare(corner)) for corner in corners]
    paths = [histogram(corner, spread, pathlib.Path(plots) / f"mc_vref_{corner.name}.png")
             for corner, spread in zip(corners, budgets)]

    lines = [f"Monte Carlo of {FIGURE} from {values}, rows {', '.join(rows)}", "",
             table(corners, budgets), ""]
    lines += [f"{name}: sign-off statistic {', '.join(found)}" for name, found in notes if found]
    lines += [f"histogram {path}" for path in paths]
    return "\n".join(lines)
