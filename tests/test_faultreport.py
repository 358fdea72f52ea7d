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


@pytest.mark.parametrize("case", ("faults_not_run.json", "faults_garbled.json",
                                  "faults_nameless.json", "no_such_report.json"))
def test_a_report_without_readable_fault_items_fails(case):
    with pytest.raises(faultreport.FaultReportError):
        faultreport.report(CASES / case, CONFIG)


def test_a_configuration_without_faults_fails(tmp_path):
    empty = tmp_path / "empty.toml"
    empty.write_text('include = "signoff/brokaw.limits.toml"\n')
    with pytest.raises(faultreport.FaultReportError):
        faultreport.configured_faults(empty)
    garbled = tmp_path / "garbled.toml"
    garbled.write_text("[[fault]\nname = \n")
    with pytest.raises(faultreport.FaultReportError):
        faultreport.configured_faults(garbled)


def test_the_command_fails_on_a_fault_not_judged(capsys):
    assert cli.main(["fault-report", "--report", str(CASES / "faults_error.json"),
                     "--config", str(CONFIG)]) == 1
    assert cli.main(["fault-report", "--report", str(CASES / "faults_judged.json"),
                     "--config", str(CONFIG)]) == 0
    assert "all 3 faults judged" in capsys.readouterr().out
