# ----------------------------------------------------------------------------
# test_run_judge.py   outcome of recorded ngspice runs and tables
# ----------------------------------------------------------------------------

import pathlib

import pytest

from pocogap import ngspice

CASES = pathlib.Path(__file__).resolve().parent / "cases" / "run_judge"
SWEEP_ROWS = 34


def _outputs(run):
    return [(CASES / f"{run}.{kind}", (CASES / f"{run}.{kind}").read_text())
            for kind in ("err", "out")]


def _judge_lines(tmp_path, lines):
    path = tmp_path / "run.err"
    ngspice.scan((path, "\n".join(lines) + "\n"))


# ============================================================================
# Recorded runs
# ============================================================================

def test_run_that_completes_after_a_failed_gmin_step_passes():
    outputs = _outputs("recovered")
    assert "Warning: Dynamic gmin stepping failed" in outputs[0][1]
    ngspice.scan(*outputs)
    table = ngspice.read_table(CASES / "recovered.txt", SWEEP_ROWS)
    assert len(table["temp-sweep"]) == SWEEP_ROWS


@pytest.mark.parametrize("run, labels, absent", [
    ("failed", ("failed stepping", "transient operating point", "no operating point"), ()),
    ("fallback", ("failed stepping", "transient operating point"), ("no operating point",)),
    ("no_fallback", ("failed stepping", "no operating point"), ("transient operating point",)),
])
def test_run_without_an_operating_point_fails(run, labels, absent):
    with pytest.raises(ngspice.NgspiceError) as caught:
        ngspice.scan(*_outputs(run))
    message = str(caught.value)
    assert f"failed stepping ({run}.err line" in message
    assert "Dynamic gmin stepping failed" in message
    for label in labels:
        assert f"{label} (" in message
    for label in absent:
        assert f"{label} (" not in message


@pytest.mark.parametrize("table, message", [
    ("missing", r"missing.txt ends at line 34 with 33 rows where 34 were expected"),
    ("nonnumeric", r"nonnumeric.txt line 22: '1.0430e\+' is not a number"),
    ("not_finite", r"not_finite.txt line 23: v\(xdut.b\) is -nan"),
])
def test_table_with_a_missing_or_broken_point_fails(table, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        ngspice.read_table(CASES / f"{table}.txt", SWEEP_ROWS)


# ============================================================================
# Limits of the judge
# ============================================================================

def test_table_one_row_short_or_long_fails():
    path = CASES / "recovered.txt"
    with pytest.raises(ngspice.NgspiceError, match="line 35 with 34 rows where 35"):
        ngspice.read_table(path, SWEEP_ROWS + 1)
    with pytest.raises(ngspice.NgspiceError, match="line 35: row 34 where 33"):
        ngspice.read_table(path, SWEEP_ROWS - 1)


def test_failed_step_completed_only_at_the_next_point_fails(tmp_path):
    # the first point's completion is cut, so only the second point completes
    lines = _outputs("recovered")[0][1].splitlines()
    first = lines.index("Note: True gmin stepping completed")
    cut = lines[:first] + lines[first + 1:]
    with pytest.raises(ngspice.NgspiceError, match=r"failed stepping \(run.err line 8: "
                                                   r"Warning: Dynamic gmin stepping failed\)"):
        _judge_lines(tmp_path, cut)


def test_failed_step_without_a_later_completion_fails(tmp_path):
    lines = _outputs("recovered")[0][1].splitlines()
    done = len(lines) - 1 - lines[::-1].index("Note: True gmin stepping completed")
    failed = len(lines) - 1 - lines[::-1].index("Warning: Dynamic gmin stepping failed")
    _judge_lines(tmp_path, lines[:done + 1])
    with pytest.raises(ngspice.NgspiceError, match="failed stepping"):
        _judge_lines(tmp_path, lines[:done])
    # the completion placed ahead of the failure
    swapped = list(lines)
    swapped[failed], swapped[done] = swapped[done], swapped[failed]
    with pytest.raises(ngspice.NgspiceError, match="failed stepping"):
        _judge_lines(tmp_path, swapped)


def test_timestep_too_small_in_a_transient_fails():
    with pytest.raises(ngspice.NgspiceError, match=r"timestep too small \(transient.err line 1"):
        ngspice.scan(*_outputs("transient"))
