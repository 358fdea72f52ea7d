# ----------------------------------------------------------------------------
# test_faultreport.py   every planted fault judged by the sign-off run
# ----------------------------------------------------------------------------

import pathlib

import pytest

from pocogap import cli, faultreport

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "reports"
CONFIG = CASES / "faults_config.toml"


def test_the_configuration_names_its_faults_in_order():
    assert faultreport.configured_faults(CONFIG) == ["first", "second", "third"]


def test_the_project_configuration_holds_the_four_faults_of_the_specification():
    names = faultreport.configured_faults(ROOT / "signoff" / "brokaw.toml")
    assert {"r2_unit_short", "emitter_ratio_1", "startup_removed", "en_ignored"} <= set(names)


def test_caught_and_not_caught_are_both_judged():
    text, judged = faultreport.report(CASES / "faults_judged.json", CONFIG)
    assert judged
    assert "fault first: caught" in text
    assert "fault second: not caught" in text


@pytest.mark.parametrize("case, name", (("faults_missing.json", "second"),
                                        ("faults_error.json", "second")))
def test_a_missing_or_errored_fault_is_not_judged(case, name):
    text, judged = faultreport.report(CASES / case, CONFIG)
    assert not judged
    assert f"fault {name}: NOT JUDGED" in text
    assert "1 of 3 faults not judged" in text


def test_a_faults_check_with_an_empty_item_list_judges_no_fault():
    text, judged = faultreport.report(CASES / "faults_empty_items.json", CONFIG)
    assert not judged
    assert "3 of 3 faults not judged: first, second, third" in text


@pytest.mark.parametrize("case, message", (
    ("faults_not_run.json", "faults_not_run.json: the faults check did not run"),
    ("faults_garbled.json", "faults_garbled.json: garbled report"),
    ("faults_nameless.json", "faults_nameless.json: a fault item without a name or status"),
    ("faults_no_items.json", "faults_no_items.json: the faults check has no items"),
    ("no_such_report.json", "no_such_report.json: cannot read"),
))
def test_a_report_without_readable_fault_items_fails(case, message):
    with pytest.raises(faultreport.FaultReportError, match=message):
        faultreport.report(CASES / case, CONFIG)


def test_a_configuration_without_faults_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "signoff/brokaw.limits.toml"\n')
    with pytest.raises(faultreport.FaultReportError, match=r"empty.toml: no \[\[fault\]\] entry"):
        faultreport.configured_faults(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[fault]\nname = \n")
    with pytest.raises(faultreport.FaultReportError, match="garbled.toml: garbled configuration"):
        faultreport.configured_faults(garbled)


@pytest.mark.parametrize("case, message", (
    ("faults_twice.toml", "faults_twice.toml: fault second is listed twice"),
    ("faults_unnamed.toml", "faults_unnamed.toml: fault 2 has neither name nor patch"),
    ("faults_not_table.toml", "faults_not_table.toml: fault 1 is not a table"),
))
def test_a_configuration_with_a_bad_fault_entry_fails(case, message):
    with pytest.raises(faultreport.FaultReportError, match=message):
        faultreport.configured_faults(CASES / case)


def test_the_command_fails_on_a_fault_not_judged(capsys):
    assert cli.main(["fault-report", "--report", str(CASES / "faults_error.json"),
                     "--config", str(CONFIG)]) == 1
    assert cli.main(["fault-report", "--report", str(CASES / "faults_judged.json"),
                     "--config", str(CONFIG)]) == 0
    assert "all 3 faults judged" in capsys.readouterr().out
