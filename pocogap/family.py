# ----------------------------------------------------------------------------
# family.py   sizing outcomes of the family against their expectations
# ----------------------------------------------------------------------------

import csv
import datetime
import json
import math
import pathlib
import re
import tomllib
from dataclasses import dataclass

from pocogap.prediction import SCALE

OUTCOMES = ("sized", "refused")
JUDGED   = ("sizing", "sign-off", "stretch")
PENDING  = "family:"

EXPECT_KEYS     = ("outcome", "row", "about")
PREDICTION_KEYS = ("limits", "design", "status", "message", "runs", "choices", "rows",
                   "attempts")
CHOICE_KEYS     = ("emitter_ratio", "qa_count", "branch_current", "r1_units", "r2_units",
                   "r2_realised", "ra_units", "rb_units", "divider_ratio")
ROW_KEYS        = ("name", "figure", "unit", "stretch", "min", "max", "band_min", "band_max",
                   "judged", "predicted", "corner", "room", "inside")
ATTEMPT_KEYS    = ("knob", "from", "to", "reason")
NUMBER_KEYS     = ("min", "max", "band_min", "band_max", "predicted", "room")

PROJECT = pathlib.Path(__file__).resolve().parent.parent

# A case signed off whole keeps two files in its folder of views: the
# sign-off's values.csv and the text that the run printed, after a first
# line that names the run.
SIGNOFF_VALUES  = "signoff.csv"
SIGNOFF_TEXT    = "signoff.txt"
SIGNOFF_COLUMNS = ("row", "where", "value", "unit", "netlist")
EXTRACTED       = "layout"
RUN_LINE        = re.compile(r"run: \S.*")
VERDICT         = re.compile(r"SIGNOFF (PASS|OPEN|PARTIAL|FAIL|ERROR)\b.*")


class FamilyError(Exception):
    pass


@dataclass(frozen=True)
class Expectation:
    outcome: str
    row: str                # the row a refusal must name, "" for a sized case
    about: str


@dataclass(frozen=True)
class SignedRow:
    name: str
    unit: str
    low: float              # None where the row has no min
    high: float             # None where the row has no max
    stretch: bool
    predicted: float        # the sizing's worst figure, None where it predicts none
    predicted_at: str
    value: float            # the sign-off's worst figure on the extracted netlist, None
    where: str              # where no run of the row gave a figure
    count: int              # extracted figures of the row

    @property
    def met(self):
        return (self.value is not None
                and (self.low is None or self.value >= self.low)
                and (self.high is None or self.value <= self.high))


@dataclass(frozen=True)
class SignedOff:
    folder: str
    run: str                # the first line of the record, naming the run
    verdict: str            # the run's last line
    rows: tuple             # SignedRow of every row, the limits' rows first


@dataclass(frozen=True)
class Case:
    name: str
    expectation: Expectation
    prediction: dict
    misses: tuple           # why the outcome misses the expectation, empty when it matches
    signed: SignedOff = None

    @property
    def matches(self):
        return not self.misses


@dataclass(frozen=True)
class Report:
    lines: tuple
    cases: tuple            # Case of every case judged, in name order
    unjudged: tuple         # names of the cases whose files could not be read
    problems: tuple         # every reason the command fails
    pending: dict           # case name -> reason of its family row

    @property
    def passed(self):
        return not self.problems

    @property
    def complete(self):
        return not self.unjudged

    @property
    def text(self):
        return "\n".join(self.lines)


def names_row(message, row):
    """Whether a message holds the row's name as a whole word."""
    return re.search(rf"(?<!\w){re.escape(row)}(?!\w)", message) is not None


# ============================================================================
# Readers
# ============================================================================

def _number(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value))


def _read_toml(path):
    try:
        return tomllib.loads(path.read_text())
    except OSError as error:
        raise FamilyError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise FamilyError(f"{path}: garbled TOML ({error})") from None


def read_expectation(path):
    path = pathlib.Path(path)
    table = _read_toml(path)

    unknown = sorted(set(table) - set(EXPECT_KEYS))
    if unknown:
        raise FamilyError(f"{path}: unknown key '{unknown[0]}'")
    for key in ("outcome", "about"):
        if key not in table:
            raise FamilyError(f"{path}: missing key '{key}'")
    outcome = table["outcome"]
    if outcome not in OUTCOMES:
        raise FamilyError(f"{path}: outcome {outcome!r} is neither 'sized' nor 'refused'")
    if not isinstance(table["about"], str) or not table["about"].strip():
        raise FamilyError(f"{path}: 'about' must be a sentence, not {table['about']!r}")

    row = table.get("row", "")
    if outcome == "refused":
        if not isinstance(row, str) or not re.fullmatch(r"\w+", row):
            raise FamilyError(f"{path}: a refusal needs the row it must name, not {row!r}")
    elif "row" in table:
        raise FamilyError(f"{path}: a sized case names no row, not {row!r}")
    return Expectation(outcome=outcome, row=row, about=table["about"].strip())


def _check_row(row, index, where):
    if not isinstance(row, dict):
        raise FamilyError(f"{where}: row {index + 1} is not an object")
    for key in ROW_KEYS:
        if key not in row:
            raise FamilyError(f"{where}: row {index + 1} misses key '{key}'")
    name = row["name"]
    if not isinstance(name, str) or not name:
        raise FamilyError(f"{where}: row {index + 1} has no name")
    here = f"{where}: row {name}"
    for key in ("figure", "unit"):
        if not isinstance(row[key], str):
            raise FamilyError(f"{here}: '{key}' must be a string, not {row[key]!r}")
    for key in NUMBER_KEYS:
        if row[key] is not None and not _number(row[key]):
            raise FamilyError(f"{here}: '{key}' must be a number or null, not {row[key]!r}")
    if row["min"] is None and row["max"] is None:
        raise FamilyError(f"{here}: neither min nor max")
    if not isinstance(row["stretch"], bool):
        raise FamilyError(f"{here}: 'stretch' must be true or false, not {row['stretch']!r}")
    if row["judged"] not in JUDGED:
        raise FamilyError(f"{here}: judged {row['judged']!r} is none of {', '.join(JUDGED)}")
    if row["corner"] is not None and not isinstance(row["corner"], str):
        raise FamilyError(f"{here}: 'corner' must be a name or null, not {row['corner']!r}")
    if row["inside"] is not None and not isinstance(row["inside"], bool):
        raise FamilyError(f"{here}: 'inside' must be true, false or null, "
                          f"not {row['inside']!r}")


def _check_choices(choices, status, where):
    if not isinstance(choices, dict):
        raise FamilyError(f"{where}: 'choices' must be an object, not {choices!r}")
    for key in CHOICE_KEYS:
        if key not in choices:
            raise FamilyError(f"{where}: choices miss key '{key}'")
        value = choices[key]
        if value is None:
            if status == "sized":
                raise FamilyError(f"{where}: a sized case has no {key}")
        elif key == "r2_realised":
            if not isinstance(value, str):
                raise FamilyError(f"{where}: 'r2_realised' must be a string, not {value!r}")
        elif not _number(value):
            raise FamilyError(f"{where}: choice '{key}' must be a number, not {value!r}")


def _check_attempt(attempt, index, where):
    if not isinstance(attempt, dict):
        raise FamilyError(f"{where}: attempt {index + 1} is not an object")
    for key in ATTEMPT_KEYS:
        if key not in attempt:
            raise FamilyError(f"{where}: attempt {index + 1} misses key '{key}'")
    for key in ("knob", "reason"):
        if not isinstance(attempt[key], str) or not attempt[key]:
            raise FamilyError(f"{where}: attempt {index + 1} has no {key}")
    for key in ("from", "to"):
        if not (_number(attempt[key]) or isinstance(attempt[key], str)):
            raise FamilyError(f"{where}: attempt {index + 1}: '{key}' must be a number or "
                              f"a string, not {attempt[key]!r}")


def read_prediction(path):
    path = pathlib.Path(path)
    try:
        prediction = json.loads(path.read_text())
    except OSError as error:
        raise FamilyError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FamilyError(f"{path}: garbled JSON ({error})") from None
    if not isinstance(prediction, dict):
        raise FamilyError(f"{path}: not a JSON object")

    for key in PREDICTION_KEYS:
        if key not in prediction:
            raise FamilyError(f"{path}: missing key '{key}'")
    status = prediction["status"]
    if status not in OUTCOMES:
        raise FamilyError(f"{path}: unknown status {status!r}")
    for key in ("limits", "design", "runs"):
        if not isinstance(prediction[key], str) or not prediction[key]:
            raise FamilyError(f"{path}: '{key}' must name a file or folder, "
                              f"not {prediction[key]!r}")
    message = prediction["message"]
    if not isinstance(message, str):
        raise FamilyError(f"{path}: 'message' must be a string, not {message!r}")
    if status == "refused" and not message.strip():
        raise FamilyError(f"{path}: a refusal without its message")
    if status == "sized" and message:
        raise FamilyError(f"{path}: a sized case with a refusal message: {message}")

    _check_choices(prediction["choices"], status, path)
    rows = prediction["rows"]
    if not isinstance(rows, list) or not rows:
        raise FamilyError(f"{path}: 'rows' must list the rows of the limits file")
    names = set()
    for index, row in enumerate(rows):
        _check_row(row, index, path)
        if row["name"] in names:
            raise FamilyError(f"{path}: row {row['name']} is listed twice")
        names.add(row["name"])
    if not isinstance(prediction["attempts"], list):
        raise FamilyError(f"{path}: 'attempts' must be a list")
    for index, attempt in enumerate(prediction["attempts"]):
        _check_attempt(attempt, index, path)
    return prediction


def read_pending(path):
    """{case name: reason} of the family rows of the pending list."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise FamilyError(f"{path}: cannot read ({error.strerror})") from None
    rows = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.strip().split(None, 1)
        if not fields or fields[0].startswith("#") or not fields[0].startswith(PENDING):
            continue
        name = fields[0][len(PENDING):]
        if not re.fullmatch(r"\w+", name):
            raise FamilyError(f"{path}:{number}: {fields[0]} names no case")
        if len(fields) < 2:
            raise FamilyError(f"{path}:{number}: {fields[0]} has no reason")
        if name in rows:
            raise FamilyError(f"{path}:{number}: {fields[0]} is listed twice")
        rows[name] = fields[1].strip()
    return rows


# ============================================================================
# A case signed off whole
# ============================================================================

def room(value, low, high):
    """Distance of a figure from its nearer bound, negative past it."""
    return min(value - low if low is not None else math.inf,
               high - value if high is not None else math.inf)


def worst(points, low, high):
    """The (where, value) with the least room to the bounds, the first of equals."""
    if not points:
        raise FamilyError("no figure to judge")
    return min(points, key=lambda point: room(point[1], low, high))


def read_signoff_values(path):
    """{row: [(where, value)]} of the extracted figures of a sign-off's values.csv."""
    path = pathlib.Path(path)
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise FamilyError(f"{path}: cannot read ({error.strerror})") from None
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        missing = [column for column in SIGNOFF_COLUMNS if column not in (reader.fieldnames or ())]
        if missing:
            raise FamilyError(f"{path}: no column {', '.join(missing)}")
        for record in reader:
            where = f"{path} line {reader.line_num}"
            if None in record or any(record[column] is None for column in SIGNOFF_COLUMNS):
                raise FamilyError(f"{where}: not {len(reader.fieldnames)} fields")
            try:
                value = float(record["value"])
            except ValueError:
                raise FamilyError(f"{where}: value {record['value']!r} is not a number") from None
            if not math.isfinite(value):
                raise FamilyError(f"{where}: value is {record['value']}")
            if not record["row"] or not record["where"]:
                raise FamilyError(f"{where}: a figure without its row or place")
            if record["netlist"] == EXTRACTED:
                values.setdefault(record["row"], []).append((record["where"], value))
    if not values:
        raise FamilyError(f"{path}: no figure of the extracted netlist")
    return values


def read_signoff_text(path):
    """The line that names the run, and the run's verdict, its last line."""
    path = pathlib.Path(path)
    try:
        lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]
    except OSError as error:
        raise FamilyError(f"{path}: cannot read ({error.strerror})") from None
    if not lines or not RUN_LINE.fullmatch(lines[0]):
        raise FamilyError(f"{path}: the first line must name the run ('run: ...')")
    if len(lines) < 2 or not VERDICT.fullmatch(lines[-1]):
        raise FamilyError(f"{path}: the last line is no verdict of the sign-off")
    return lines[0][len("run: "):], lines[-1]


def project_rows(config):
    """{name: row} of the [[spec]] rows that a sign-off configuration adds itself."""
    path = pathlib.Path(config)
    document = _read_toml(path)
    rows = {}
    for index, row in enumerate(document.get("spec", [])):
        name = row.get("name")
        if not isinstance(name, str) or not name:
            raise FamilyError(f"{path}: [[spec]] {index + 1} has no name")
        for key in ("min", "max"):
            if key in row and not _number(row[key]):
                raise FamilyError(f"{path}: row {name}: '{key}' must be a number")
        if "min" not in row and "max" not in row:
            raise FamilyError(f"{path}: row {name}: neither min nor max")
        rows[name] = {"name": name, "figure": row.get("figure"), "unit": row.get("unit", ""),
                      "min": row.get("min"),
                      "max": row.get("max"), "stretch": row.get("stretch", False) is True,
                      "predicted": None, "corner": None}
    return rows


def signed_off(folder, prediction, config_rows):
    """The sign-off's worst extracted figure of every row, beside the prediction."""
    folder = pathlib.Path(folder)
    values = read_signoff_values(folder / SIGNOFF_VALUES)
    run, verdict = read_signoff_text(folder / SIGNOFF_TEXT)
    rows = []
    limits = [row["name"] for row in prediction["rows"]]
    own = [row for name, row in config_rows.items() if name not in limits]
    for row in list(prediction["rows"]) + own:
        # The sign-off writes no figure of a row where one of its runs gave
        # none. The sizing's record gives the limits of a Monte Carlo row of
        # the limits file in percent, and the sign-off gives its figures as
        # the limits file's fraction; the configuration's own rows keep the
        # sign-off's unit.
        scale = SCALE.get(row["figure"], 1.0) if row["name"] in limits else 1.0
        points = [(where, value * scale) for where, value in values.get(row["name"], [])]
        where, value = worst(points, row["min"], row["max"]) if points else ("", None)
        rows.append(SignedRow(name=row["name"], unit=row["unit"], low=row["min"],
                              high=row["max"], stretch=row["stretch"],
                              predicted=row["predicted"], predicted_at=row["corner"],
                              value=value, where=where, count=len(points)))
    unknown = sorted(set(values) - {row.name for row in rows})
    if unknown:
        raise FamilyError(f"{folder / SIGNOFF_VALUES}: row {unknown[0]} is no row of the "
                          f"case's limits or of the configuration")
    return SignedOff(folder=str(folder), run=run, verdict=verdict, rows=tuple(rows))


def signed_misses(signed):
    misses = []
    if not signed.verdict.startswith("SIGNOFF PASS"):
        misses.append(f"the sign-off ended with {signed.verdict}")
    for row in signed.rows:
        if row.met or row.stretch:
            continue
        if row.value is None:
            misses.append(f"{row.name} has no figure from the sign-off")
            continue
        unit = f" {row.unit}" if row.unit else ""
        misses.append(f"{row.name} {row.value:g}{unit} at {row.where} after extraction, "
                      f"past its limit {_bounds(row.low, row.high, row.unit)}")
    return misses


# ============================================================================
# Judgement
# ============================================================================

def _bounds(low, high, unit):
    unit = f" {unit}" if unit else ""
    if low is not None and high is not None:
        return f"{low:.5g} to {high:.5g}{unit}"
    if low is not None:
        return f"min {low:.5g}{unit}"
    return f"max {high:.5g}{unit}"


def _sizing_misses(rows, where):
    """Rows judged by the sizing whose predicted figure is outside its band."""
    misses = []
    for row in rows:
        if row["judged"] != "sizing":
            continue
        here = f"{where}: row {row['name']}"
        if row["predicted"] is None or row["corner"] is None or row["inside"] is None:
            raise FamilyError(f"{here} is judged by the sizing but holds no prediction")
        for bound, band in (("min", "band_min"), ("max", "band_max")):
            if row[bound] is not None and row[band] is None:
                raise FamilyError(f"{here} has a {bound} but no {band}")

        low, high, value = row["band_min"], row["band_max"], row["predicted"]
        inside = (low is None or value >= low) and (high is None or value <= high)
        if inside != row["inside"]:
            raise FamilyError(f"{here}: predicted {value:g} is marked inside {row['inside']} "
                              f"against its band {_bounds(low, high, row['unit'])}")

        if ((row["min"] is not None and low < row["min"])
                or (row["max"] is not None and high > row["max"])):
            misses.append(f"{row['name']} band {_bounds(low, high, row['unit'])} reaches past "
                          f"its limit {_bounds(row['min'], row['max'], row['unit'])}")
        elif not inside:
            unit = f" {row['unit']}" if row["unit"] else ""
            misses.append(f"{row['name']} {value:g}{unit} at {row['corner']} outside its band "
                          f"{_bounds(low, high, row['unit'])}")
    return misses


def judge_case(cases, build, name, signed=None, config_rows=None):
    folder = pathlib.Path(cases) / name
    expectation = read_expectation(folder / "expect.toml")
    where = pathlib.Path(build) / name / "prediction.json"
    prediction = read_prediction(where)

    # The sizing records these paths as its command line gave them, and its defaults are
    # written from the project root, so a relative path is read from there and not from
    # the folder that the report runs in.
    for key in ("limits", "design"):
        made_from = (PROJECT / prediction[key]).resolve()
        own = (folder / f"{key}.toml").resolve()
        if made_from != own:
            raise FamilyError(f"{where}: sized from {prediction[key]}, not from the case's "
                              f"{folder / f'{key}.toml'}")

    names = [row["name"] for row in prediction["rows"]]
    if expectation.row and expectation.row not in names:
        raise FamilyError(f"{folder / 'expect.toml'}: row {expectation.row} is no row of "
                          f"the case's limits")

    status, message = prediction["status"], prediction["message"]
    if expectation.outcome == "refused":
        if status == "sized":
            misses = [f"sized, where a refusal naming {expectation.row} was expected"]
        elif not names_row(message, expectation.row):
            misses = [f"refused without naming {expectation.row}: {message}"]
        else:
            misses = []
    elif status == "refused":
        misses = [f"refused: {message}"]
    else:
        misses = _sizing_misses(prediction["rows"], where)
    record = None
    if signed is not None:
        if status != "sized":
            raise FamilyError(f"{where}: a case signed off whole must be sized, not {status}")
        record = signed_off(signed, prediction, config_rows or {})
        misses += signed_misses(record)
    return Case(name=name, expectation=expectation, prediction=prediction,
                misses=tuple(misses), signed=record)


def case_names(cases):
    folder = pathlib.Path(cases)
    if not folder.is_dir():
        raise FamilyError(f"{folder}: no such folder of cases")
    # Python leaves __pycache__ beside a case script, and it is no case
    names = sorted(path.name for path in folder.iterdir()
                   if path.is_dir() and not path.name.startswith(("_", ".")))
    if not names:
        raise FamilyError(f"{folder}: holds no case")
    return names


def _expected(expectation):
    if expectation.outcome == "refused":
        return f"refused ({expectation.row})"
    return "sized"


def report(cases, build, pending, only=None, signed=None, config=None):
    # signed: {case: folder of its sign-off record}; config: the sign-off
    # configuration whose own rows the record also holds
    names = case_names(cases)
    if only:
        unknown = [name for name in only if name not in names]
        if unknown:
            raise FamilyError(f"{cases}: no case {unknown[0]}")
        chosen = [name for name in names if name in only]
    else:
        chosen = names
    signed = dict(signed or {})
    unknown = sorted(set(signed) - set(names))
    if unknown:
        raise FamilyError(f"{cases}: no case {unknown[0]} to set a sign-off beside")
    config_rows = project_rows(config) if signed else {}
    listed = read_pending(pending)

    lines, judged, unjudged, problems = [], [], [], []
    for name in chosen:
        try:
            case = judge_case(cases, build, name, signed.get(name), config_rows)
        except FamilyError as error:
            lines.append(f"{name:<20} cannot be judged: {error}")
            unjudged.append(name)
            problems.append(str(error))
            continue
        judged.append(case)
        head = (f"{name:<20} expected {_expected(case.expectation):<26} "
                f"{case.prediction['status']:<8}")
        if case.matches:
            lines.append(f"{head} matches")
            if name in listed:
                lines.append(f"{'':<20} {PENDING}{name} stands for a case that matches, "
                             f"remove it from {pending}")
                problems.append(f"{pending}: {PENDING}{name} stands for a case that matches")
            continue
        why = "; ".join(case.misses)
        if name in listed:
            lines.append(f"{head} MISS, listed in {pending}: {why}")
        else:
            lines.append(f"{head} MISS, not in {pending}: {why}")
            problems.append(f"{name} misses its expectation and has no {PENDING}{name} row "
                            f"in {pending}")

    for name in sorted(set(listed) - set(names)):
        lines.append(f"{PENDING}{name} in {pending} names no case of {cases}")
        problems.append(f"{pending}: {PENDING}{name} names no case")

    matched = sum(case.matches for case in judged)
    lines.append(f"family: {len(chosen)} cases, {matched} match, {len(judged) - matched} miss, "
                 f"{len(unjudged)} cannot be judged")
    return Report(lines=tuple(lines), cases=tuple(judged), unjudged=tuple(unjudged),
                  problems=tuple(problems),
                  pending={name: listed[name] for name in chosen if name in listed})


# ============================================================================
# Document
# ============================================================================

def _cell(value, digits=4):
    if value is None:
        return "n/a"
    if isinstance(value, bool):
        return "yes" if value else "no"
    if isinstance(value, float):
        return f"{value:.{digits}g}"
    return str(value)


def _table(intro, widths, header, rows):
    lines = [intro, "", ".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for row in [header] + rows:
        for index, cell in enumerate(row):
            lines.append(f"   {'* -' if index == 0 else '  -'} {cell}")
    return lines + [""]


def _title(text, underline):
    return [text, underline * len(text), ""]


def _verdict(case, pending):
    if case.matches:
        return "matches"
    if case.name in pending:
        return f"misses, listed in the pending list ({pending[case.name]})"
    return "misses, not listed"


def _choices(case):
    choices = case.prediction["choices"]
    current = choices["branch_current"]
    rows = [
        ["k (QA instances)", _cell(choices["qa_count"])],
        ["Emitter ratio", _cell(choices["emitter_ratio"])],
        ["Branch current", "n/a" if current is None else f"{current * 1e6:.4g} uA"],
        ["R1", f"{_cell(choices['r1_units'])} units"],
        ["R2", f"{_cell(choices['r2_units'])} units ({_cell(choices['r2_realised'])})"],
        ["Ra / Rb", f"{_cell(choices['ra_units'])} / {_cell(choices['rb_units'])} units"],
        ["Divider ratio Ra/Rb", _cell(choices["divider_ratio"])],
    ]
    return _table("The sizing chose the following values.", (30, 70),
                  ["Choice", "Value"], rows)


def _rows(case):
    rows = []
    for row in case.prediction["rows"]:
        unit = f" ({row['unit']})" if row["unit"] else ""
        limit = _bounds(row["min"], row["max"], "")
        band = ("n/a" if row["band_min"] is None and row["band_max"] is None
                else _bounds(row["band_min"], row["band_max"], ""))
        rows.append([f"{row['name']}{unit}", row["judged"], limit, band,
                     _cell(row["predicted"]), _cell(row["corner"]), _cell(row["room"], 3),
                     _cell(row["inside"])])
    return _table("Every row of the case's limits is listed below. The room is the distance "
                  "of the worst predicted figure from the limit, positive inside it.",
                  (22, 10, 14, 14, 12, 10, 10, 8),
                  ["Row", "Judged by", "Limit", "Band", "Predicted", "Worst corner", "Room",
                   "In band"], rows)


def _attempts(case):
    attempts = case.prediction["attempts"]
    if not attempts:
        return ["The sizing moved no knob.", ""]
    rows = [[attempt["knob"], _cell(attempt["from"]), _cell(attempt["to"]), attempt["reason"]]
            for attempt in attempts]
    return _table("The sizing moved its knobs in the following order.", (16, 12, 12, 60),
                  ["Knob", "From", "To", "Reason"], rows)


def _signed(case):
    signed = case.signed
    rows = []
    for row in signed.rows:
        unit = f" ({row.unit})" if row.unit else ""
        predicted = ("not predicted" if row.predicted is None
                     else f"{_cell(row.predicted)} ({row.predicted_at})")
        met = "yes" if row.met else ("no, stretch" if row.stretch else "no")
        value = "no figure" if row.value is None else f"{_cell(row.value)} ({row.where})"
        rows.append([f"{row.name}{unit}", _bounds(row.low, row.high, ""), predicted, value,
                     str(row.count), met])
    intro = (f"The case was built to GDS and signed off whole as a variant of "
             f"``signoff/brokaw.toml`` ({signed.run}); the run ended with "
             f"``{signed.verdict}``. The record lies in ``{signed.folder}``. Each row's "
             f"worst figure of the extracted netlist over its corners and conditions is "
             f"given beside the sizing's worst prediction; rows below those of the limits "
             f"are the configuration's own. The sign-off writes no figure of a row where "
             f"one of its runs gave none, and such a row reads 'no figure'.")
    return _table(intro, (22, 14, 18, 24, 8, 14),
                  ["Row", "Limit", "Predicted", "Sign-off, extracted", "Figures", "Met"],
                  rows)


def document(result, date):
    lines = _title("brokaw: family of specifications", "=")
    lines += _title("1 Family", "-")
    lines += [
        "The family holds copies of the locked specification of brokaw and of its design",
        "choices, each changed in a few limits or design choices, with the outcome that",
        "the sizing must give for it. A sized case matches when every row that the sizing",
        "judges is predicted inside its guard band, and a refused case matches when the",
        "refusal names the expected row. A case that misses stands in the pending list.",
        "The cases are sized only, except those whose section holds a sign-off table:",
        "such a case was also drawn, extracted and signed off whole, and a row that its",
        "sign-off missed makes the case miss.",
        "",
        f"This document was written by ``pocogap family-report`` on {date} (UTC) from",
        "the record that ``python3 -m pocogap size`` left for each case (``make family``",
        "runs both), and the figures are the sizing's own predictions from the run folder",
        "named in each section. Rows judged by the sign-off (transient, loop and Monte",
        "Carlo rows) and stretch rows are not predicted.",
        "",
    ]
    pending = result.pending
    lines += _table("The outcome of each case is given in the following table.",
                    (20, 20, 12, 48), ["Case", "Expected", "Outcome", "Verdict"],
                    [[case.name, _expected(case.expectation), case.prediction["status"],
                      _verdict(case, pending)] for case in result.cases])

    for number, case in enumerate(result.cases, 2):
        prediction = case.prediction
        lines += _title(f"{number} {case.name}", "-")
        lines += [
            f"{case.expectation.about} The case was sized from "
            f"``{prediction['limits']}`` and ``{prediction['design']}``, with its runs in "
            f"``{prediction['runs']}``. It was expected {_expected(case.expectation)} and "
            f"was {prediction['status']}, so it {_verdict(case, pending)}.",
            "",
        ]
        if prediction["status"] == "refused":
            lines += ["The sizing refused it with the following message::", "",
                      f"   {prediction['message']}", ""]
        for miss in case.misses:
            lines += [f"Miss: {miss}.", ""]
        lines += _choices(case)
        lines += _rows(case)
        lines += _attempts(case)
        if case.signed:
            lines += _signed(case)
    return "\n".join(lines).rstrip() + "\n"


def write_document(result, path, date=None):
    if date is None:
        date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(document(result, date))
