# ----------------------------------------------------------------------------
# ngspice.py   guarded batch runs of ngspice
# ----------------------------------------------------------------------------

import math
import os
import pathlib
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass, field

from pocogap import kit
from pocogap.spec import ZERO_CELSIUS

DECK   = "deck.sp"
LOG    = "run.log"
ERRORS = "run.err"

# Wall-clock backstop for a hung run. Every deck bounds itself by the
# iteration counts below.
BACKSTOP = 300.0

LIMITS = ".options itl1=200 itl2=100 itl4=20"

# Core runs
VB_WINDOW      = (0.8, 1.3)
CURRENT_WINDOW = 0.5
ROOM           = 27.0

# The kit's models print a NaN notice and singular-matrix warnings while
# Newton starts from zero, and gmin stepping then converges, so neither is
# taken as a failure. A run that does not converge ends in one of these.
FAILURES = (
    ("transient operating point", re.compile(r"transient op", re.I)),
    ("timestep too small", re.compile(r"timestep too small", re.I)),
    ("failed measure", re.compile(r"\bmeas(ure)?\b.*\bfail", re.I)),
    ("no operating point", re.compile(r"dc solution failed|could not be simulated"
                                      r"|simulation\(s\) aborted", re.I)),
    ("missing vector", re.compile(r"is not available|no such vector", re.I)),
    ("error line", re.compile(r"\berror\b", re.I)),
)

# Stepping of one operating point: dynamic gmin, then true gmin, then
# source stepping, then the transient op. A failed step is excused only by
# a later step of the same point that completes. Source stepping with
# srcsteps above 1 completes without a note, so a failed gmin step ahead of
# it is refused.
STEP_FAILED    = re.compile(r"(gmin|source) stepping failed", re.I)
STEP_COMPLETED = re.compile(r"(gmin|source) stepping completed", re.I)
NEXT_POINT     = re.compile(r"starting (dynamic|spice3) gmin stepping|transient op started"
                            r"|simulation\(s\) aborted", re.I)

NUMBER      = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?|[-+]?nan|[-+]?inf"
VALUE       = re.compile(rf"^\s*([A-Za-z_][\w.()\[\]#:,-]*)\s*=\s*({NUMBER})\b", re.I)
TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


class NgspiceError(Exception):
    pass


@dataclass(frozen=True)
class Result:
    folder: pathlib.Path
    log: str
    series: dict = field(default_factory=dict)       # name -> every printed value
    tables: dict = field(default_factory=dict)       # file -> {column: values}
    temperatures: tuple = ()                         # C, one per analysis

    def value(self, name):
        return self.series[name][-1]


# ============================================================================
# Run
# ============================================================================

def _environment(kit_root, folder):
    environment = dict(os.environ)
    environment.update(PDK=kit_root.name, PDK_ROOT=str(kit_root.parent),
                       OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    return environment


def _spiceinit(kit_root, folder):
    text = kit.spiceinit(kit_root).read_text()
    (folder / ".spiceinit").write_text(text.rstrip("\n") + "\n\nset num_threads=1\n")


def run(deck, folder, kit_root, expect=(), tables=None, timeout=BACKSTOP):
    # expect: names of printed values, or {name: count}; tables: {file: rows}
    tables = {} if tables is None else tables
    if not isinstance(tables, dict):
        raise TypeError("tables must map each file to the rows it must hold")
    folder = pathlib.Path(folder)
    kit_root = pathlib.Path(kit_root)
    program = shutil.which("ngspice")
    if program is None:
        raise NgspiceError("ngspice is not installed (not on PATH)")

    folder.mkdir(parents=True, exist_ok=True)
    for name in (LOG, ERRORS, *tables):
        (folder / name).unlink(missing_ok=True)
    (folder / DECK).write_text(deck)
    _spiceinit(kit_root, folder)

    # Separate files, because ngspice's messages on stderr can land in the
    # middle of a printed value line.
    with open(folder / LOG, "w") as log, open(folder / ERRORS, "w") as errors:
        process = subprocess.Popen([program, "-b", DECK], cwd=folder, stdout=log,
                                   stderr=errors, stdin=subprocess.DEVNULL,
                                   env=_environment(kit_root, folder), start_new_session=True)
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise NgspiceError(f"ngspice run in {folder} did not return within "
                               f"{timeout:g} s and was stopped") from None

    text = (folder / LOG).read_text(errors="replace")
    scan((folder / ERRORS, (folder / ERRORS).read_text(errors="replace")), (folder / LOG, text))
    if code != 0:
        raise NgspiceError(f"ngspice run in {folder} exited with code {code}")

    series = values(text)
    for name in expect:
        if name not in series:
            raise NgspiceError(f"ngspice run in {folder} printed no value '{name}'")
        if isinstance(expect, dict) and len(series[name]) != expect[name]:
            raise NgspiceError(f"ngspice run in {folder} printed {len(series[name])} values "
                               f"of '{name}' where {expect[name]} were expected")
    result = Result(folder=folder, log=text, series=series,
                    tables={name: read_table(folder / name, rows)
                            for name, rows in tables.items()},
                    temperatures=tuple(float(temp) for temp in TEMPERATURE.findall(text)))
    return result


def scan(*outputs):
    # outputs: (path, text) pairs
    found = {}
    for path, text in outputs:
        lines = text.splitlines()
        for number, line in enumerate(lines, 1):
            if line.startswith("Circuit:"):
                continue
            for label, pattern in FAILURES:
                if pattern.search(line):
                    found.setdefault(label, f"{path.name} line {number}: {line.strip()}")
                    break
        failed = stepping(lines)
        if failed:
            number, line = failed
            found.setdefault("failed stepping", f"{path.name} line {number}: {line.strip()}")
    if found:
        folder = outputs[0][0].parent
        details = "; ".join(f"{label} ({line})" for label, line in found.items())
        raise NgspiceError(f"ngspice run in {folder} failed: {details}")


def stepping(lines):
    # first failed step that no later step of its point completes, as
    # (line number, line), or None
    pending = None
    for number, line in enumerate(lines, 1):
        if NEXT_POINT.search(line) and pending:
            return pending
        if STEP_FAILED.search(line):
            pending = pending or (number, line)
        elif STEP_COMPLETED.search(line):
            pending = None
    return pending


def values(text):
    series = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match:
            continue
        name, number = match.group(1).lower(), float(match.group(2))
        if not math.isfinite(number):
            raise NgspiceError(f"value {name} is {match.group(2)}")
        series.setdefault(name, []).append(number)
    return {name: tuple(numbers) for name, numbers in series.items()}


def read_table(path, count=None):
    # wrdata with wr_singlescale and wr_vecnames: one header, then one row a point
    if not path.is_file():
        raise NgspiceError(f"ngspice wrote no table {path}")
    lines = [(number, line.split())
             for number, line in enumerate(path.read_text().splitlines(), 1) if line.strip()]
    if len(lines) < 2:
        raise NgspiceError(f"table {path} holds no data")
    (_, header), rows = lines[0], lines[1:]
    if count is not None and len(rows) < count:
        raise NgspiceError(f"table {path} ends at line {rows[-1][0]} with {len(rows)} rows "
                           f"where {count} were expected")
    if count is not None and len(rows) > count:
        raise NgspiceError(f"table {path} line {rows[count][0]}: row {count + 1} "
                           f"where {count} were expected")
    columns = {name: [] for name in header}
    for number, row in rows:
        if len(row) != len(header):
            raise NgspiceError(f"table {path} line {number}: {len(row)} of {len(header)} columns")
        for name, text in zip(header, row):
            try:
                number_value = float(text)
            except ValueError:
                raise NgspiceError(f"table {path} line {number}: '{text}' "
                                   f"is not a number") from None
            if not math.isfinite(number_value):
                raise NgspiceError(f"table {path} line {number}: {name} is {text}")
            columns[name].append(number_value)
    return {name: tuple(column) for name, column in columns.items()}


# ============================================================================
# Core points
# ============================================================================

def design_current(current, temp, ptat):
    # The core's branch current is dVBE / R1, so it grows with absolute temperature
    if not ptat:
        return current
    return current * (temp + ZERO_CELSIUS) / (ROOM + ZERO_CELSIUS)


def check_core(points, current, temperatures=(), balance=None, where="", ptat=False):
    # points: mappings of temp (C), vb (V), ia and ib (A); current at 27 C
    points = list(points)
    if not points:
        raise NgspiceError(f"{where}: the core run gave no operating point")
    low, high = VB_WINDOW
    for point in points:
        here = f"{where} at {point.get('temp', '?')} C"
        design = design_current(current, point.get("temp", ROOM), ptat)
        for branch in ("ia", "ib"):
            if not abs(point[branch] / design - 1.0) <= CURRENT_WINDOW:
                raise NgspiceError(
                    f"{here}: branch current {branch} = {point[branch]:.4g} A is not within "
                    f"{100 * CURRENT_WINDOW:.0f}% of the design value {design:.4g} A")
        if not low <= point["vb"] <= high:
            raise NgspiceError(f"{here}: VB = {point['vb']:.4g} V lies outside "
                               f"{low} V to {high} V")
        if balance is not None:
            error = abs(point["ia"] - point["ib"]) / (0.5 * (point["ia"] + point["ib"]))
            if not error <= balance:
                raise NgspiceError(f"{here}: collector currents differ by {100 * error:.3g}%, "
                                   f"more than {100 * balance:g}%")
    for temp in temperatures:
        if not any(abs(point.get("temp", math.nan) - temp) < 1e-6 for point in points):
            raise NgspiceError(f"{where}: no operating point at {temp:g} C")
    return points
