# ----------------------------------------------------------------------------
# test_respin.py   refusals and records of the respin loop
# ----------------------------------------------------------------------------

import json
import os
import pathlib

import pytest

from pocogap import respin
from pocogap.spec import load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brokaw.limits.toml"
DESIGN = ROOT / "designs" / "brokaw.toml"


@pytest.fixture(scope="module")
def spec():
    return load_spec(LIMITS, DESIGN)


def test_jobs_at_most_three_and_at_least_one():
    assert 1 <= respin.default_jobs() <= min(3, len(os.sched_getaffinity(0)))


def test_failed_round_names_the_row_of_its_knob():
    attempt = {"knob": "branch_current", "from": 2.5e-6, "to": 2e-6,
               "reason": "supply_current (supply.idd_ua) predicted 9.2 uA at ff_hot, past its "
                         "band of 7.4 uA (limit max 8 uA)"}
    message = respin._after_move(attempt, ValueError("step 4: R2 of 16.06 units"))
    assert message.startswith("supply_current (supply.idd_ua) predicted 9.2 uA at ff_hot")
    assert "branch_current moved from 2.5e-06 to 2e-06 failed: step 4: R2 of 16.06" in message


def test_refusal_before_any_choice_lists_every_choice_as_null():
    assert respin.choices(None) == dict.fromkeys(respin.CHOICES)


def test_refusal_removes_stale_outputs(spec, tmp_path):
    for name in respin.OUTPUTS:
        (tmp_path / name).write_text("stale\n")
    respin.write_refusal(spec, tmp_path, LIMITS, DESIGN, "drift (temp.drift_ppm) predicted")
    assert not any((tmp_path / name).exists() for name in respin.OUTPUTS)
    record = json.loads((tmp_path / respin.RECORD).read_text())
    assert record["status"] == "refused"
    assert record["message"] == "drift (temp.drift_ppm) predicted"
    assert [row["name"] for row in record["rows"]] == [row.name for row in spec.rows]
    assert all(row["predicted"] is None for row in record["rows"])
