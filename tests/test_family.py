# ----------------------------------------------------------------------------
# test_family.py   family report against stand-in sizing records
# ----------------------------------------------------------------------------

import datetime
import importlib.util
import json
import pathlib
import re

import pytest

from pocogap import cli, family
from pocogap.family import FamilyError

ROOT    = pathlib.Path(__file__).resolve().parent.parent
FAMILY  = ROOT / "tests" / "cases" / "family"
SPECS   = FAMILY / "specs"
RUNS    = FAMILY / "runs"
PENDING = FAMILY / "pending"
CASES   = ("current_4u", "ratio16", "spread_infeasible")


def _generator():
    spec = importlib.util.spec_from_file_location("make_stand_ins",
                                                  FAMILY / "make_stand_ins.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


# ============================================================================
# Staging
# ============================================================================

def stage(tmp_path, *names, record_of=None):
    """Copies cases of the stand-in family into tmp_path, each record naming its copy."""
    cases, build = tmp_path / "specs", tmp_path / "runs"
    for name in names or CASES:
        folder = cases / name
        folder.mkdir(parents=True)
        (folder / "expect.toml").write_text((SPECS / name / "expect.toml").read_text())
        record = json.loads((RUNS / (record_of or name) / "prediction.json").read_text())
        record["limits"] = str(folder / "limits.toml")
        record["design"] = str(folder / "design.toml")
        path = build / name / "prediction.json"
        path.parent.mkdir(parents=True)
        path.write_text(json.dumps(record))
    return cases, build


def edit(build, name, change):
    path = build / name / "prediction.json"
    record = json.loads(path.read_text())
    change(record)
    path.write_text(json.dumps(record))


def row_of(record, name):
    return [row for row in record["rows"] if row["name"] == name][0]


def set_row(name, **values):
    return lambda record: row_of(record, name).update(values)


def judge(tmp_path, name, change=None, record_of=None):
    cases, build = stage(tmp_path, name, record_of=record_of)
    if change:
        edit(build, name, change)
    return family.judge_case(cases, build, name)


def list_table(text, intro):
    """Rows of the list-table introduced by a sentence, the header first."""
    lines = text.split(intro, 1)[1].split("\n\n", 3)[2].splitlines()
    rows = []
    for line in lines:
        if line.startswith("   * - "):
            rows.append([line[7:]])
        else:
            rows[-1].append(line.removeprefix("     - "))
    return rows


# ============================================================================
# Stand-ins
# ============================================================================

def test_the_stand_ins_are_the_generator_output():
    generator = _generator()
    for name, record in generator.records().items():
        text = (RUNS / name / "prediction.json").read_text()
        assert text == generator.text(record)
        assert "No sizing run made this file" in json.loads(text)["generated"]
    assert sorted(generator.records()) == sorted(CASES)


def test_the_stand_in_family_passes_with_its_listed_miss():
    result = family.report(SPECS, RUNS, PENDING)
    assert result.passed and result.complete
    assert [case.name for case in result.cases] == list(CASES)
    assert [case.matches for case in result.cases] == [False, True, True]
    assert result.pending == {"current_4u": "the stand-in sizing finds a second state at -40 C"}
    assert result.lines[-1] == "family: 3 cases, 2 match, 1 miss, 0 cannot be judged"


def test_relative_record_paths_are_read_from_the_project_root(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    assert family.judge_case(SPECS, RUNS, "ratio16").matches
    assert family.report(SPECS, RUNS, PENDING).passed


def test_a_record_sized_from_another_case_fails(tmp_path):
    other = "tests/cases/family/specs/ratio16/limits.toml"
    with pytest.raises(FamilyError, match=f"sized from {re.escape(other)}, not from the case's"):
        judge(tmp_path, "current_4u", lambda record: record.update(limits=other))


# ============================================================================
# Bands and limits
# ============================================================================

BANDS = [
    ("vref_27",        dict(predicted=1.1531, inside=True),  ""),
    ("vref_27",        dict(predicted=1.1529, inside=False),
     "vref_27 1.1529 V at ff_cold outside its band 1.153 to 1.297 V"),
    ("vref_27",        dict(predicted=1.2969, inside=True),  ""),
    ("vref_27",        dict(predicted=1.2971, inside=False),
     "vref_27 1.2971 V at ff_cold outside its band 1.153 to 1.297 V"),
    ("supply_current", dict(predicted=24.4, inside=True),    ""),
    ("supply_current", dict(predicted=24.41, inside=False),
     "supply_current 24.41 uA at ff_cold outside its band max 24.4 uA"),
    ("vref_27",        dict(band_min=1.1499),
     "vref_27 band 1.1499 to 1.297 V reaches past its limit 1.15 to 1.3 V"),
    ("mc_spread",      dict(band_max=0.8333),                ""),
    ("mc_spread",      dict(band_max=0.8334),
     "mc_spread band max 0.8334 % reaches past its limit max 0.8333 %"),
]


@pytest.mark.parametrize("row, values, miss", BANDS)
def test_a_sized_row_just_inside_or_past_its_band(tmp_path, row, values, miss):
    case = judge(tmp_path, "ratio16", set_row(row, **values))
    assert case.misses == ((miss,) if miss else ())


def test_a_band_past_its_limit_misses_even_with_the_figure_inside(tmp_path):
    case = judge(tmp_path, "ratio16", set_row("vref_27", band_max=1.3001))
    assert case.misses == ("vref_27 band 1.153 to 1.3001 V reaches past its limit 1.15 to "
                           "1.3 V",)


@pytest.mark.parametrize("first, second", (("vref_27", "supply_current"),
                                           ("supply_current", "vref_27")))
def test_every_missed_row_is_named_in_row_order(tmp_path, first, second):
    def change(record):
        row_of(record, "vref_27").update(predicted=1.1, inside=False)
        row_of(record, "supply_current").update(predicted=26.0, inside=False)
        record["rows"].sort(key=lambda row: row["name"] != first)

    misses = judge(tmp_path, "ratio16", change).misses
    assert [miss.split()[0] for miss in misses] == [first, second]


def test_rows_not_judged_by_the_sizing_are_left_alone(tmp_path):
    change = set_row("settling", predicted=50.0, corner="tt", room=-40.0, inside=False)
    assert judge(tmp_path, "ratio16", change).matches


# ============================================================================
# Refusals
# ============================================================================

@pytest.mark.parametrize("message, row, named", (
    ("mc_spread (mc.vref): past its band",    "mc_spread", True),
    ("mc_spreads reach past their band",      "mc_spread", False),
    ("mc_spread_hot (mc.vref) past its band", "mc_spread", False),
    ("the mc_spread row",                     "spread",    False),
))
def test_a_row_is_named_only_as_a_whole_word(message, row, named):
    assert family.names_row(message, row) is named


@pytest.mark.parametrize("message, miss", (
    ("mc_spread (mc.vref) predicted 0.25% at ff_hot", ""),
    ("supply_current (supply.idd_ua) predicted 26 uA at ff_cold",
     "refused without naming mc_spread: supply_current (supply.idd_ua) predicted 26 uA at "
     "ff_cold"),
    ("mc_spreads predicted 0.25% at ff_hot",
     "refused without naming mc_spread: mc_spreads predicted 0.25% at ff_hot"),
))
def test_a_refusal_matches_only_when_it_names_the_expected_row(tmp_path, message, miss):
    case = judge(tmp_path, "spread_infeasible", lambda record: record.update(message=message))
    assert case.misses == ((miss,) if miss else ())


def test_a_sized_case_where_a_refusal_was_expected_misses(tmp_path):
    case = judge(tmp_path, "spread_infeasible", record_of="ratio16")
    assert case.misses == ("sized, where a refusal naming mc_spread was expected",)


def test_a_refused_case_where_sizing_was_expected_misses():
    case = family.judge_case(SPECS, RUNS, "current_4u")
    assert case.misses == ("refused: " + case.prediction["message"],)


# ============================================================================
# Missing and garbled inputs
# ============================================================================

def rewrite(change):
    def damage(expect, record):
        data = json.loads(record.read_text())
        change(data)
        record.write_text(json.dumps(data))
    return damage


def written(text, to="expect"):
    return lambda expect, record: (expect if to == "expect" else record).write_text(text)


INPUTS = [
    ("ratio16", lambda expect, record: expect.unlink(), "expect.toml: cannot read"),
    ("ratio16", written('outcome = "sized\n'), "expect.toml: garbled TOML"),
    ("ratio16", written('about = "A case."\n'), "missing key 'outcome'"),
    ("ratio16", written('outcome = "maybe"\nabout = "A case."\n'),
     "outcome 'maybe' is neither 'sized' nor 'refused'"),
    ("ratio16", written('outcome = "sized"\nabout = "A case."\nrow = "vref_27"\n'),
     "a sized case names no row, not 'vref_27'"),
    ("spread_infeasible", written('outcome = "refused"\nabout = "A case."\n'),
     "a refusal needs the row it must name, not ''"),
    ("spread_infeasible", written('outcome = "refused"\nrow = "vref_hot"\nabout = "A case."\n'),
     "row vref_hot is no row of the case's limits"),
    ("ratio16", lambda expect, record: record.unlink(), "prediction.json: cannot read"),
    ("ratio16", written('{"status": "sized",', "record"), "prediction.json: garbled JSON"),
    ("ratio16", rewrite(lambda data: data.pop("rows")), "missing key 'rows'"),
    ("ratio16", rewrite(lambda data: data["rows"][0].pop("inside")),
     "row 1 misses key 'inside'"),
    ("ratio16", rewrite(set_row("vref_27", predicted="1.2431")),
     "row vref_27: 'predicted' must be a number or null, not '1.2431'"),
    ("ratio16", rewrite(set_row("vref_27", max=True)),
     "row vref_27: 'max' must be a number or null, not True"),
    ("ratio16", rewrite(set_row("vref_27", predicted=float("nan"))),
     "row vref_27: 'predicted' must be a number or null, not nan"),
    ("ratio16", rewrite(set_row("vref_27", min=None, max=None)), "neither min nor max"),
    ("ratio16", rewrite(set_row("vref_27", judged="bench")),
     "judged 'bench' is none of sizing, sign-off, stretch"),
    ("ratio16", rewrite(lambda data: data["choices"].update(qa_count="8")),
     "choice 'qa_count' must be a number, not '8'"),
    ("ratio16", rewrite(lambda data: data["choices"].update(r1_units=None)),
     "a sized case has no r1_units"),
    ("ratio16", rewrite(lambda data: data.update(status="partial")),
     "unknown status 'partial'"),
    ("spread_infeasible", rewrite(lambda data: data.update(message="  ")),
     "a refusal without its message"),
    ("ratio16", rewrite(lambda data: data.update(message="mc_spread past its band")),
     "a sized case with a refusal message: mc_spread past its band"),
    ("ratio16", rewrite(lambda data: data.update(limits="")),
     "'limits' must name a file or folder, not ''"),
    ("ratio16", rewrite(lambda data: data.update(rows=[])),
     "'rows' must list the rows of the limits file"),
    ("ratio16", rewrite(lambda data: data["rows"].append(dict(data["rows"][0]))),
     "row vref_27 is listed twice"),
    ("ratio16", rewrite(lambda data: data["attempts"][0].pop("reason")),
     "attempt 1 misses key 'reason'"),
    ("ratio16", rewrite(set_row("supply_current", predicted=None)),
     "row supply_current is judged by the sizing but holds no prediction"),
    ("ratio16", rewrite(set_row("vref_27", band_max=None)),
     "row vref_27 has a max but no band_max"),
    ("ratio16", rewrite(set_row("vref_27", inside=False)),
     "row vref_27: predicted 1.2431 is marked inside False against its band 1.153 to 1.297 V"),
]


@pytest.mark.parametrize("name, damage, message", INPUTS)
def test_a_missing_or_garbled_input_fails(tmp_path, name, damage, message):
    cases, build = stage(tmp_path, name)
    damage(cases / name / "expect.toml", build / name / "prediction.json")
    with pytest.raises(FamilyError, match=re.escape(message)):
        family.judge_case(cases, build, name)


def test_a_case_that_cannot_be_judged_fails_the_report(tmp_path):
    cases, build = stage(tmp_path)
    (build / "ratio16" / "prediction.json").unlink()
    result = family.report(cases, build, PENDING)
    assert not result.passed and not result.complete
    assert result.unjudged == ("ratio16",)
    assert "ratio16              cannot be judged: " in result.text
    assert result.lines[-1] == "family: 3 cases, 1 match, 1 miss, 1 cannot be judged"


# ============================================================================
# Pending list
# ============================================================================

def test_the_pending_list_holds_only_its_family_rows():
    assert family.read_pending(PENDING) == {
        "current_4u": "the stand-in sizing finds a second state at -40 C"}


@pytest.mark.parametrize("text, message", (
    ("family: a second state\n",                "family: names no case"),
    ("family:current_4u\n",                     "family:current_4u has no reason"),
    ("family:ratio16 one\nfamily:ratio16 two\n", "2: family:ratio16 is listed twice"),
))
def test_a_garbled_pending_row_fails(tmp_path, text, message):
    path = tmp_path / "pending"
    path.write_text(text)
    with pytest.raises(FamilyError, match=re.escape(message)):
        family.read_pending(path)


def test_a_missing_pending_list_fails(tmp_path):
    with pytest.raises(FamilyError, match="pending: cannot read"):
        family.report(SPECS, RUNS, tmp_path / "pending")


@pytest.mark.parametrize("text, problem", (
    ("family:current_4u  second state\nfamily:nosuch  left over\n",
     "family:nosuch names no case"),
    ("family:current_4u  second state\nfamily:ratio16  once a miss\n",
     "family:ratio16 stands for a case that matches"),
    ("",
     "current_4u misses its expectation and has no family:current_4u row"),
))
def test_the_pending_list_must_fit_the_outcomes(tmp_path, text, problem):
    path = tmp_path / "pending"
    path.write_text(text)
    result = family.report(SPECS, RUNS, path)
    assert result.complete and not result.passed
    assert [entry for entry in result.problems if problem in entry]
    assert len(result.problems) == 1


# ============================================================================
# Document and command line
# ============================================================================

def test_the_document_holds_the_outcome_table_and_each_run_folder(tmp_path):
    path = tmp_path / "family.rst"
    family.write_document(family.report(SPECS, RUNS, PENDING), path)
    text = path.read_text()
    assert list_table(text, "The outcome of each case is given in the following table.") == [
        ["Case", "Expected", "Outcome", "Verdict"],
        ["current_4u", "sized", "refused",
         "misses, listed in the pending list (the stand-in sizing finds a second state at "
         "-40 C)"],
        ["ratio16", "sized", "sized", "matches"],
        ["spread_infeasible", "refused (mc_spread)", "refused", "matches"],
    ]
    for number, name in enumerate(CASES, 2):
        assert f"\n{number} {name}\n" in text
        assert f"with its runs in ``tests/cases/family/runs/{name}/runs``" in text
    today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    assert f"``pocogap family-report`` on {today} (UTC)" in text


def command(cases, build, pending, *extra):
    return cli.main(["family-report", "--cases", str(cases), "--build", str(build),
                     "--pending", str(pending), *extra])


def test_the_command_writes_the_document_of_a_complete_family(tmp_path, capsys):
    out = tmp_path / "doc" / "family.rst"
    assert command(SPECS, RUNS, PENDING, "--out", str(out)) == 0
    assert out.is_file()
    assert f"family: written to {out}" in capsys.readouterr().out


def test_the_command_writes_a_family_with_an_unlisted_miss_and_fails(tmp_path, capsys):
    pending, out = tmp_path / "pending", tmp_path / "family.rst"
    pending.write_text("")
    assert command(SPECS, RUNS, pending, "--out", str(out)) == 1
    assert "misses, not listed" in out.read_text()
    assert "current_4u misses its expectation" in capsys.readouterr().err


def test_the_command_writes_no_document_when_a_case_cannot_be_judged(tmp_path, capsys):
    cases, build = stage(tmp_path)
    (build / "ratio16" / "prediction.json").write_text("{")
    out = tmp_path / "family.rst"
    assert command(cases, build, PENDING, "--out", str(out)) == 1
    assert not out.exists()
    printed = capsys.readouterr()
    assert "garbled JSON" in printed.err
    assert f"{out} is not written, because 1 cases cannot be judged" in printed.out


@pytest.mark.parametrize("extra, message", (
    (("--only", "nosuch"), "no case nosuch"),
    (("--only", "ratio16", "--out", "{out}"), "--out writes the whole family"),
))
def test_the_command_refuses_a_wrong_choice_of_cases(tmp_path, capsys, extra, message):
    extra = [word.format(out=tmp_path / "family.rst") for word in extra]
    assert command(SPECS, RUNS, PENDING, *extra) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "family.rst").exists()


def test_the_command_judges_only_the_chosen_cases(capsys):
    assert command(SPECS, RUNS, PENDING, "--only", "spread_infeasible") == 0
    output = capsys.readouterr().out
    assert "spread_infeasible    expected refused (mc_spread)" in output
    assert "current_4u" not in output
    assert "family: 1 cases, 1 match, 0 miss, 0 cannot be judged" in output


# ============================================================================
# A case signed off whole
# ============================================================================

SIGNED = FAMILY / "signed"
CONFIG = SIGNED / "config.toml"


def signed_copy(tmp_path, csv_change=None, text=None):
    """A copy of the stand-in record of ratio16, its values edited by csv_change."""
    folder = tmp_path / "signed" / "ratio16"
    folder.mkdir(parents=True)
    values = (SIGNED / "ratio16" / "signoff.csv").read_text()
    (folder / "signoff.csv").write_text(csv_change(values) if csv_change else values)
    (folder / "signoff.txt").write_text(
        text if text is not None else (SIGNED / "ratio16" / "signoff.txt").read_text())
    return folder


def signed_report(folder, pending=PENDING):
    return family.report(SPECS, RUNS, pending, only=["ratio16"], signed={"ratio16": folder},
                         config=CONFIG)


def signed_rows(result):
    return {row.name: row for row in result.cases[0].signed.rows}


def test_a_signed_case_takes_each_rows_worst_extracted_figure():
    result = signed_report(SIGNED / "ratio16")
    assert result.passed and result.cases[0].matches
    rows = signed_rows(result)
    # a window row: 1.1601 V has 10.1 mV of room, 1.2552 V has 44.8 mV; the
    # schematic's figure is no extracted figure
    assert (rows["vref_27"].where, rows["vref_27"].value, rows["vref_27"].count) == \
        ("ff_cold", 1.1601, 3)
    assert (rows["supply_current"].where, rows["supply_current"].value) == ("ff_cold", 22.4)
    # the sign-off's fraction, in the percent of the sizing's prediction
    assert rows["mc_spread"].where == "ff_hot, sigma/mean of 40 samples"
    assert rows["mc_spread"].value == pytest.approx(0.66)
    assert (rows["psrr_10k"].where, rows["psrr_10k"].value) == ("ss_hot", 27.2)
    assert (rows["psrr_10k"].met, rows["psrr_10k"].stretch) == (False, True)
    # the configuration's own rows come after the rows of the limits, in the
    # sign-off's unit: VREF samples of the figure mc.vref are volts
    assert list(rows)[-2:] == ["latch", "mc_samples"] and rows["latch"].value == 4.4
    assert (rows["mc_samples"].where, rows["mc_samples"].value) == ("ff_hot sample 7", 1.2032)
    assert rows["mc_samples"].met
    assert rows["latch"].predicted is None
    assert (rows["vref_27"].predicted, rows["vref_27"].predicted_at) == (1.2431, "ff_cold")


@pytest.mark.parametrize("points, low, high, expected", (
    ([("a", 3.0), ("b", 5.0)], None, 10.0, "b"),
    ([("b", 5.0), ("a", 3.0)], None, 10.0, "b"),
    ([("a", 41.0), ("b", 40.5)], 40.0, None, "b"),
    ([("b", 40.5), ("a", 41.0)], 40.0, None, "b"),
    ([("a", 1.16), ("b", 1.28)], 1.15, 1.30, "a"),
    ([("b", 1.28), ("a", 1.16)], 1.15, 1.30, "a"),
    ([("a", 1.17), ("b", 1.29)], 1.15, 1.30, "b"),
    ([("b", 1.29), ("a", 1.17)], 1.15, 1.30, "b"),
))
def test_the_worst_figure_in_both_orders(points, low, high, expected):
    assert family.worst(points, low, high)[0] == expected


def test_no_figure_has_no_worst():
    with pytest.raises(FamilyError, match="no figure"):
        family.worst([], None, 1.0)


@pytest.mark.parametrize("value, met", (("9.99", True), ("10.01", False)))
def test_a_signed_row_just_inside_and_just_past_its_limit(tmp_path, value, met):
    folder = signed_copy(tmp_path, lambda text: text.replace("latch,fs_hot,4.4", f"latch,fs_hot,{value}"))
    pending = tmp_path / "pending"
    pending.write_text("family:ratio16   a stand-in miss\n")
    result = signed_report(folder, pending)
    assert signed_rows(result)["latch"].met is met
    case = result.cases[0]
    assert case.matches is met
    if not met:
        assert case.misses == (f"latch 10.01 us at fs_hot after extraction, past its limit "
                               f"max 10 us",)


def test_a_missed_stretch_row_is_no_miss():
    # psrr_10k reads 27.2 dB against a least 40 dB, and is a stretch row
    result = signed_report(SIGNED / "ratio16")
    assert not signed_rows(result)["psrr_10k"].met
    assert result.cases[0].matches


def test_a_sign_off_that_did_not_pass_misses(tmp_path):
    text = (SIGNED / "ratio16" / "signoff.txt").read_text().replace(
        "SIGNOFF PASS", "SIGNOFF OPEN")
    pending = tmp_path / "pending"
    pending.write_text("")
    result = signed_report(signed_copy(tmp_path, text=text), pending)
    assert result.cases[0].misses == ("the sign-off ended with SIGNOFF OPEN",)


@pytest.mark.parametrize("csv_change, text, message", (
    (lambda text: text.replace("value,", "figure,"), None, "no column value"),
    (lambda text: text.replace("latch,tt,2.2,us,layout", "latch,tt,2.2,us"), None,
     "not 5 fields"),
    (lambda text: text.replace("latch,tt,2.2", "latch,tt,fast"), None, "is not a number"),
    (lambda text: text.replace("latch,tt,2.2", "latch,tt,nan"), None, "value is nan"),
    (lambda text: text + "booster,tt,1.0,V,layout\n", None, "row booster is no row"),
    (lambda text: text.replace(",layout", ",schematic"), None, "no figure of the extracted"),
    (None, "signoff 1.6c\nSIGNOFF PASS\n", "must name the run"),
    (None, "run: a run\nPASS  spec\n", "no verdict"),
    (None, "run: a run\n", "no verdict"),
))
def test_a_garbled_sign_off_record_cannot_be_judged(tmp_path, csv_change, text, message):
    result = signed_report(signed_copy(tmp_path, csv_change, text))
    assert result.unjudged == ("ratio16",)
    assert message in result.problems[0]


def test_a_row_without_a_figure_misses(tmp_path):
    # the sign-off writes no figure of a row where one of its runs gave none
    folder = signed_copy(tmp_path, lambda text: text.replace(
        "settling,tt,4.1,us,layout\nsettling,ss_cold,6.2,us,layout\n", ""))
    pending = tmp_path / "pending"
    pending.write_text("family:ratio16   a stand-in miss\n")
    result = signed_report(folder, pending)
    settling = signed_rows(result)["settling"]
    assert (settling.value, settling.count, settling.met) == (None, 0, False)
    assert result.cases[0].misses == ("settling has no figure from the sign-off",)
    table = list_table(family.document(result, "2026-12-26"),
                       "The case was built to GDS and signed off whole")
    assert ["settling (us)", "max 10", "not predicted", "no figure", "0", "no"] in table


def test_a_stretch_row_without_a_figure_is_no_miss(tmp_path):
    folder = signed_copy(tmp_path, lambda text: text.replace(
        "psrr_10k,tt,29.0,dB,layout\npsrr_10k,ss_hot,27.2,dB,layout\n", ""))
    result = signed_report(folder)
    assert signed_rows(result)["psrr_10k"].value is None
    assert result.cases[0].matches


def test_a_missing_sign_off_record_cannot_be_judged(tmp_path):
    result = signed_report(tmp_path / "nowhere")
    assert result.unjudged == ("ratio16",)
    assert "cannot read" in result.problems[0]


def test_a_refused_case_cannot_be_signed_off():
    result = family.report(SPECS, RUNS, PENDING, only=["current_4u"],
                           signed={"current_4u": SIGNED / "ratio16"}, config=CONFIG)
    assert "must be sized, not refused" in result.problems[0]


def test_a_sign_off_beside_no_case_fails():
    with pytest.raises(FamilyError, match="no case nosuch"):
        family.report(SPECS, RUNS, PENDING, signed={"nosuch": SIGNED / "ratio16"},
                      config=CONFIG)


def test_the_document_sets_the_sign_off_beside_the_predictions(tmp_path):
    result = signed_report(SIGNED / "ratio16")
    text = family.document(result, "2026-12-26")
    table = list_table(text, "The case was built to GDS and signed off whole")
    assert table[0] == ["Row", "Limit", "Predicted", "Sign-off, extracted", "Figures", "Met"]
    assert table[1] == ["vref_27 (V)", "1.15 to 1.3", "1.243 (ff_cold)", "1.16 (ff_cold)", "3",
                        "yes"]
    assert table[-3] == ["psrr_10k (dB)", "min 40", "not predicted", "27.2 (ss_hot)", "2",
                         "no, stretch"]
    assert table[-2] == ["latch (us)", "max 10", "not predicted", "4.4 (fs_hot)", "2", "yes"]
    assert table[-1] == ["mc_samples (V)", "1.15 to 1.3", "not predicted",
                         "1.203 (ff_hot sample 7)", "2", "yes"]
    assert "stand-in record written by hand" in text
    assert "``SIGNOFF PASS``" in text


@pytest.mark.parametrize("entry, message", (("ratio16", "is not CASE=FOLDER"),
                                            ("=folder", "is not CASE=FOLDER")))
def test_the_command_refuses_a_garbled_signed_entry(capsys, entry, message):
    assert command(SPECS, RUNS, PENDING, "--signed", entry) == 1
    assert message in capsys.readouterr().err


def test_the_command_refuses_a_case_signed_twice(capsys):
    folder = str(SIGNED / "ratio16")
    assert command(SPECS, RUNS, PENDING, "--signed", f"ratio16={folder}",
                   "--signed", f"ratio16={folder}", "--config", str(CONFIG)) == 1
    assert "gives ratio16 twice" in capsys.readouterr().err


@pytest.mark.parametrize("fraction, met", (("0.00833", True), ("0.00834", False)))
def test_the_spread_fraction_is_judged_in_percent(tmp_path, fraction, met):
    folder = signed_copy(tmp_path, lambda text: text.replace(
        '"ff_hot, sigma/mean of 40 samples",0.0066', f'"ff_hot, sigma/mean of 40 samples",{fraction}'))
    pending = tmp_path / "pending"
    pending.write_text("family:ratio16   a stand-in miss\n")
    result = signed_report(folder, pending)
    assert signed_rows(result)["mc_spread"].met is met
    assert result.cases[0].matches is met


@pytest.mark.parametrize("text, message", (
    (None, "cannot read"),
    ("[[spec]\nname = 'latch'\n", "garbled TOML"),
    ("[[spec]]\nfigure = 'latch.t_return_us'\nmax = 10\n", "has no name"),
    ("[[spec]]\nname = 'latch'\nfigure = 'latch.t_return_us'\n", "neither min nor max"),
    ("[[spec]]\nname = 'latch'\nmax = 'ten'\n", "'max' must be a number"),
), ids=("missing", "garbled", "no_name", "no_bound", "text_bound"))
def test_a_missing_or_garbled_configuration_fails(tmp_path, text, message):
    config = tmp_path / "config.toml"
    if text is not None:
        config.write_text(text)
    with pytest.raises(FamilyError, match=message):
        family.report(SPECS, RUNS, PENDING, only=["ratio16"],
                      signed={"ratio16": SIGNED / "ratio16"}, config=config)
