# ----------------------------------------------------------------------------
# test_ngspice_guard.py   planted ngspice failures that must stop the tool
# ----------------------------------------------------------------------------

import functools
import os
import pathlib
import shutil
import subprocess

import pytest

from pocogap import kit, ngspice, sizing
from pocogap.spec import load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
KIT_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CURRENT = 2.5e-6
MODELS = "* models of the typical corner"


@functools.cache
def _deck(case):
    text = (CASES / f"ngspice_{case}.sp").read_text()
    spec = load_spec(ROOT / "signoff" / "brokaw.limits.toml", ROOT / "designs" / "brokaw.toml")
    return text.replace(MODELS, "\n".join(kit.header_lines(KIT_ROOT, spec.typical)))


def _run(tmp_path, case, **options):
    return ngspice.run(_deck(case), tmp_path / case, KIT_ROOT, **options)


def _plain_exit_code(tmp_path, case):
    # ngspice itself, without the guard
    folder = tmp_path / f"{case}_plain"
    folder.mkdir()
    (folder / "deck.sp").write_text(_deck(case))
    shutil.copy(kit.spiceinit(KIT_ROOT), folder / ".spiceinit")
    environment = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(KIT_ROOT.parent),
                       OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(folder))
    return subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, env=environment,
                          capture_output=True, timeout=60).returncode


# ============================================================================
# The three failures of the design review
# ============================================================================

def test_zero_current_state_stops_the_tool(tmp_path):
    # ngspice converges and prints every value, so only the point check sees it
    result = _run(tmp_path, "zero_current", expect=("vb", "ia", "ib", "dvbe"))
    assert result.value("ia") < 1e-8
    with pytest.raises(ngspice.NgspiceError, match="branch current ia"):
        sizing.pair_points(result, CURRENT, (27.0,), where="zero_current")


def test_failed_measure_with_exit_code_zero_stops_the_tool(tmp_path):
    assert _plain_exit_code(tmp_path, "failed_measure") == 0
    with pytest.raises(ngspice.NgspiceError, match="failed measure"):
        _run(tmp_path, "failed_measure", expect=("vmax",))


def test_iteration_limits_stop_the_tool(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="failed stepping") as caught:
        _run(tmp_path, "iteration_limit")
    assert "transient operating point" in str(caught.value)


def test_transient_operating_point_stops_the_tool(tmp_path):
    # The fallback converges and ngspice exits 0 with a sound value
    assert _plain_exit_code(tmp_path, "transient_op") == 0
    with pytest.raises(ngspice.NgspiceError, match="transient operating point"):
        _run(tmp_path, "transient_op", expect=("vb",))


def test_hung_run_is_stopped_by_the_backstop(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="did not return within 2 s"):
        _run(tmp_path, "long_run", timeout=2.0)


# ============================================================================
# Other failures of a run
# ============================================================================

def test_error_line_stops_the_tool(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="error line"):
        _run(tmp_path, "error_line")


def test_missing_vector_with_exit_code_zero_stops_the_tool(tmp_path):
    # the one warning of the run, and nothing else would stop it
    assert _plain_exit_code(tmp_path, "missing_vector") == 0
    with pytest.raises(ngspice.NgspiceError) as caught:
        _run(tmp_path, "missing_vector")
    assert str(caught.value).endswith(
        "failed: missing vector (run.err line 1: Warning from checkvalid: "
        "vector nosuch is not available or has zero length.)")


def test_operating_point_with_no_solution_stops_the_tool(tmp_path):
    with pytest.raises(ngspice.NgspiceError) as caught:
        _run(tmp_path, "no_operating_point")
    assert "no operating point (run.err line " in str(caught.value)
    assert "could not be simulated successfully.)" in str(caught.value)


# Lines of ngspice 45 and the pattern that must name each
@pytest.mark.parametrize("name, line, label", [
    (ngspice.LOG, "DC solution failed -", "no operating point"),
    (ngspice.ERRORS, "Error: The operating point could not be simulated successfully.",
     "no operating point"),
    (ngspice.ERRORS, "op simulation(s) aborted", "no operating point"),
    (ngspice.ERRORS, "Warning from checkvalid: vector nosuch is not available or has "
                     "zero length.", "missing vector"),
    (ngspice.ERRORS, "Error: no such vector nosuch", "missing vector"),
])
def test_each_failure_line_is_named_by_its_own_pattern(tmp_path, name, line, label):
    other = ngspice.ERRORS if name == ngspice.LOG else ngspice.LOG
    outputs = {name: f"{line}\n", other: "Note: Simulation executed from .control section\n"}
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.scan(*((tmp_path / file, outputs[file]) for file in (ngspice.ERRORS, ngspice.LOG)))
    assert str(caught.value) == (f"ngspice run in {tmp_path} failed: "
                                 f"{label} ({name} line 1: {line})")


def test_missing_value_stops_the_tool(tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="printed no value 'vc'"):
        _run(tmp_path, "zero_current",
             expect=("vb", "vc"))


def _fake_ngspice(tmp_path, monkeypatch, script):
    folder = tmp_path / "bin"
    folder.mkdir()
    program = folder / "ngspice"
    program.write_text("#!/bin/sh\n" + script + "\n")
    program.chmod(0o755)
    monkeypatch.setenv("PATH", str(folder))


def test_non_zero_exit_stops_the_tool(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'vb = 1.0'\nexit 3")
    with pytest.raises(ngspice.NgspiceError, match="exited with code 3"):
        ngspice.run("* any\n.end\n", tmp_path / "exit", KIT_ROOT, expect=("vb",))


def test_not_a_number_stops_the_tool(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'vb = nan'")
    with pytest.raises(ngspice.NgspiceError, match="vb is nan"):
        ngspice.run("* any\n.end\n", tmp_path / "nan", KIT_ROOT, expect=("vb",))


def test_missing_ngspice_stops_the_tool(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.NgspiceError, match="ngspice is not installed"):
        ngspice.run("* any\n.end\n", tmp_path / "none", KIT_ROOT)


def test_missing_table_stops_the_tool(tmp_path, monkeypatch):
    _fake_ngspice(tmp_path, monkeypatch, "exit 0")
    with pytest.raises(ngspice.NgspiceError, match="wrote no table"):
        ngspice.run("* any\n.end\n", tmp_path / "table", KIT_ROOT, tables={"sweep.txt": 1})


def test_table_without_a_row_count_is_refused(tmp_path):
    with pytest.raises(TypeError, match="rows it must hold"):
        ngspice.run("* any\n.end\n", tmp_path / "table", KIT_ROOT, tables=("sweep.txt",))


@pytest.mark.parametrize("count", [1, 3])
def test_value_count_one_past_either_side_stops_the_tool(tmp_path, monkeypatch, count):
    _fake_ngspice(tmp_path, monkeypatch, "echo 'vb = 1.0'\necho 'vb = 1.1'")
    ngspice.run("* any\n.end\n", tmp_path / "two", KIT_ROOT, expect={"vb": 2})
    with pytest.raises(ngspice.NgspiceError, match=f"printed 2 values of 'vb' where {count}"):
        ngspice.run("* any\n.end\n", tmp_path / "two", KIT_ROOT, expect={"vb": count})


@pytest.mark.parametrize("text, message", [
    ("temp-sweep v(a)\n", "holds no data"),
    ("temp-sweep v(a)\n27 0.6 0.7\n", "2 columns"),
    ("temp-sweep v(a)\n27 0.6x\n", "is not a number"),
    ("temp-sweep v(a)\n27 nan\n", "v\\(a\\) is nan"),
])
def test_garbled_table_stops_the_tool(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_table(path)


def test_operating_point_after_a_failed_gmin_step_passes(tmp_path):
    # the brokaw cell without its shunt, one op at 27 C
    result = _run(tmp_path, "gmin_recovery", expect={"vref": 1}, tables={"point.txt": 1})
    errors = (tmp_path / "gmin_recovery" / ngspice.ERRORS).read_text()
    assert "Warning: Dynamic gmin stepping failed" in errors
    assert "Note: True gmin stepping completed" in errors
    assert 1.1 < result.value("vref") < 1.35
    assert result.tables["point.txt"]["v(vref)"] == pytest.approx((result.value("vref"),),
                                                                  rel=1e-6)


def test_run_writes_its_own_folder(tmp_path):
    result = _run(tmp_path, "zero_current", expect=("vb",))
    folder = tmp_path / "zero_current"
    assert result.folder == folder
    assert (folder / "deck.sp").read_text() == _deck("zero_current")
    assert MODELS not in _deck("zero_current")
    init = (folder / ".spiceinit").read_text()
    assert "osdi" in init and init.rstrip().endswith("set num_threads=1")
    assert result.temperatures == (27.0,)


# ============================================================================
# Operating points of a core run
# ============================================================================

def _point(temp=27.0, vb=1.04, ia=CURRENT, ib=CURRENT):
    return {"temp": temp, "vb": vb, "ia": ia, "ib": ib}


@pytest.mark.parametrize("point", [
    _point(), _point(vb=0.8), _point(vb=1.3), _point(ia=1.5 * CURRENT, ib=1.5 * CURRENT),
    _point(ia=0.5 * CURRENT, ib=0.5 * CURRENT)])
def test_core_point_at_its_limits_passes(point):
    ngspice.check_core([point], CURRENT, (27.0,))


@pytest.mark.parametrize("point, message", [
    (_point(vb=0.7999), "VB = 0.7999 V"),
    (_point(vb=1.3001), "VB = 1.3 V"),
    (_point(vb=-0.25, ia=1e-12, ib=1e-12), "branch current ia"),
    (_point(ia=1.5001 * CURRENT), "branch current ia"),
    (_point(ib=1.5001 * CURRENT), "branch current ib"),
    (_point(ia=0.4999 * CURRENT), "branch current ia"),
    (_point(ib=0.4999 * CURRENT), "branch current ib"),
])
def test_core_point_just_past_a_limit_fails(point, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.check_core([point], CURRENT)


# 2.5 uA at 27 C is 3.3164 uA at 125 C and 1.9420 uA at -40 C
@pytest.mark.parametrize("temp, design", [(125.0, 3.3164e-6), (-40.0, 1.9420e-6)])
def test_ptat_design_value_at_its_limits(temp, design):
    for share in (0.5001, 1.4999):
        point = _point(temp=temp, ia=share * design, ib=share * design)
        ngspice.check_core([point], CURRENT, ptat=True)
    for first, second in ((0.4999, 1.0), (1.0, 0.4999), (1.5001, 1.0), (1.0, 1.5001)):
        point = _point(temp=temp, ia=first * design, ib=second * design)
        with pytest.raises(ngspice.NgspiceError, match=r"of the design value (3.316|1.942)e-06 A"):
            ngspice.check_core([point], CURRENT, ptat=True)


def test_every_temperature_point_must_be_present():
    points = [_point(27.0), _point(125.0)]
    ngspice.check_core(points, CURRENT, (27.0, 125.0))
    with pytest.raises(ngspice.NgspiceError, match="no operating point at -40 C"):
        ngspice.check_core(points, CURRENT, (-40.0, 27.0, 125.0))
    with pytest.raises(ngspice.NgspiceError, match="no operating point"):
        ngspice.check_core([], CURRENT)


def test_balance_just_past_its_limit_fails():
    ngspice.check_core([_point(ia=CURRENT * 1.0009, ib=CURRENT)], CURRENT, balance=1e-3)
    for first, second in ((1.0011, 1.0), (1.0, 1.0011)):
        with pytest.raises(ngspice.NgspiceError, match="collector currents differ"):
            ngspice.check_core([_point(ia=CURRENT * first, ib=CURRENT * second)], CURRENT,
                               balance=1e-3)


def test_pair_points_need_every_analysis(tmp_path):
    result = _run(tmp_path, "zero_current", expect=("vb",))
    with pytest.raises(ngspice.NgspiceError, match="1 values of vb where 2 were expected"):
        sizing.pair_points(result, CURRENT, (27.0, 125.0))
