# ----------------------------------------------------------------------------
# test_cpu_minutes.py   CPU minutes of each part of CI and of the whole run
# ----------------------------------------------------------------------------

import pathlib
import subprocess

import pytest

ROOT  = pathlib.Path(__file__).resolve().parent.parent
TIMES = ROOT / ".ci" / "times.awk"
STEPS = ("pytest", "build", "family-ci", "gds-checks", "signoff", "fault-report")


# ============================================================================
# Whole run: bash's times
# ============================================================================

def _times(tmp_path, text, wall="300"):
    record = tmp_path / "times"
    record.write_text(text)
    return subprocess.run(["awk", "-v", f"wall={wall}", "-f", str(TIMES), str(record)],
                          capture_output=True, text=True, check=False)


@pytest.mark.parametrize("text, minutes", (
    ("0m1.500s 0m0.500s\n2m30.000s 0m30.000s\n", "3.0"),
    ("0m0.000s 0m0.000s\n97m0s 3m0s\n", "100.0"),
))
def test_the_whole_run_reads_both_lines(tmp_path, text, minutes):
    done = _times(tmp_path, text)
    assert done.returncode == 0, done.stdout
    assert done.stdout.split() == ["whole", ".ci/run", minutes, "CPU", "min", "5.0", "min",
                                   "wall"]


@pytest.mark.parametrize("text, wall", (
    ("", "300"),
    ("0m1.500s 0m0.500s\n", "300"),
    ("0m1.500s 0m0.500s\n2m30.000s 0m30.000s\n0m1.000s 0m1.000s\n", "300"),
    ("0m1.500s 0m0.500s\n2m30.000s thirty\n", "300"),
    ("0m1.500s 0m0.500s\n2m30.000s\n", "300"),
    ("0m1.500s 0m0.500s\n2m30.000s 0m30.000s\n", ""),
), ids=("empty", "one_line", "three_lines", "garbled", "one_field", "no_wall"))
def test_the_whole_run_fails_on_a_garbled_record(tmp_path, text, wall):
    done = _times(tmp_path, text, wall)
    assert done.returncode == 1
    assert "cannot read" in done.stdout


# ============================================================================
# Parts: make cpu-minutes
# ============================================================================

def _minutes(tmp_path, records):
    cpu = tmp_path / "cpu"
    cpu.mkdir()
    for step, text in records.items():
        (cpu / step).write_text(text)
    return subprocess.run(["make", "--no-print-directory", "-s", "cpu-minutes",
                           f"BUILD={tmp_path}"], cwd=ROOT, capture_output=True, text=True,
                          check=False)


def test_each_part_prints_its_cpu_and_wall_minutes(tmp_path):
    records = {step: "60.0 0.0 30.0\n" for step in STEPS}
    records["signoff"] = "5000.50 399.50 1200.00\n"      # 90 CPU min, 20 min wall
    done = _minutes(tmp_path, records)
    assert done.returncode == 0, done.stdout
    lines = {line.split()[0]: line.split()[1:] for line in done.stdout.splitlines()[1:]}
    assert lines["signoff"] == ["90.0", "CPU", "min", "20.0", "min", "wall"]
    assert lines["pytest"] == ["1.0", "CPU", "min", "0.5", "min", "wall"]
    assert list(lines) == list(STEPS)


@pytest.mark.parametrize("damage", ("missing", "garbled", "short", "empty"))
def test_a_missing_or_garbled_part_record_fails(tmp_path, damage):
    records = {step: "60.0 0.0 30.0\n" for step in STEPS}
    if damage == "missing":
        del records["gds-checks"]
    else:
        records["gds-checks"] = {"garbled": "sixty 0.0 30.0\n", "short": "60.0 0.0\n",
                                 "empty": ""}[damage]
    done = _minutes(tmp_path, records)
    assert done.returncode != 0
    assert "gds-checks: no CPU record" in done.stdout
    assert "signoff" in done.stdout
