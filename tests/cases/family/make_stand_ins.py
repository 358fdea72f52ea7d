# ----------------------------------------------------------------------------
# make_stand_ins.py   stand-in sizing records for the family report
# ----------------------------------------------------------------------------

# Usage: python3 tests/cases/family/make_stand_ins.py

import copy
import json
import pathlib

HERE   = pathlib.Path(__file__).resolve().parent
FOLDER = "tests/cases/family"
NOTE   = ("Written by tests/cases/family/make_stand_ins.py for the tests of the family "
          "report. No sizing run made this file, so none of its figures is a result.")

# ============================================================================
# Base record
# ============================================================================

def row(name, figure, unit, judged, low, high, band_low, band_high, value, corner,
        stretch=False):
    if value is None:
        room = inside = None
    else:
        rooms = [value - low] if low is not None else []
        rooms += [high - value] if high is not None else []
        room = round(min(rooms), 6)
        inside = ((band_low is None or value >= band_low)
                  and (band_high is None or value <= band_high))
    return {"name": name, "figure": figure, "unit": unit, "stretch": stretch,
            "judged": judged, "min": low, "max": high, "band_min": band_low,
            "band_max": band_high, "predicted": value, "corner": corner, "room": room,
            "inside": inside}


ROWS = [
    row("vref_27",        "temp.vref_27",           "V",  "sizing",   1.15, 1.30,
        1.153, 1.297, 1.2431, "ff_cold"),
    row("supply_current", "supply.idd_ua",          "uA", "sizing",   None, 25.0,
        None, 24.4, 21.7, "ff_cold"),
    row("mc_spread",      "mc.vref",                "%",  "sizing",   None, 0.8333,
        None, 0.69997, 0.612, "ff_hot"),
    row("settling",       "startup_en.t_settle_us", "us", "sign-off", None, 10.0,
        None, None, None, None),
    row("psrr_10k",       "psrr.psrr_10k_db",       "dB", "stretch",  40.0, None,
        None, None, None, None, stretch=True),
]

CHOICES = {"emitter_ratio": 16, "qa_count": 8, "branch_current": 2.5e-6, "r1_units": 4,
           "r2_units": 12.8, "r2_realised": "12 + 1/2 + 0.3 trim", "ra_units": 7.5,
           "rb_units": 10.0, "divider_ratio": 0.75}


def base(case):
    return {"generated": NOTE,
            "limits": f"{FOLDER}/specs/{case}/limits.toml",
            "design": f"{FOLDER}/specs/{case}/design.toml",
            "status": "sized", "message": "", "runs": f"{FOLDER}/runs/{case}/runs",
            "choices": dict(CHOICES), "rows": copy.deepcopy(ROWS),
            "attempts": [{"knob": "qa_count", "from": 4, "to": 8,
                          "reason": "mc_spread (mc.vref) predicted 0.74 % at ff_hot, past "
                                    "its band of 0.7 % (limit max 0.8333 %)"}]}


def unpredicted(record):
    for entry in record["rows"]:
        entry.update(predicted=None, corner=None, room=None, inside=None)
    record["choices"] = dict.fromkeys(CHOICES)
    record["attempts"] = []
    return record


# ============================================================================
# Cases
# ============================================================================

def records():
    sized = base("ratio16")

    second = unpredicted(base("current_4u"))
    second.update(status="refused", message=(
        "the realised cell settles in a second state at ss_cold (-40 C) with VREF near "
        "0 V. The run folders lie in tests/cases/family/runs/current_4u/runs"))

    # the case tightens the spread row to 0.2%
    spread = unpredicted(base("spread_infeasible"))
    spread["rows"][2].update(max=0.2, band_max=0.168)
    spread.update(status="refused", message=(
        "mc_spread (mc.vref): the HBT and R2/R1 terms alone reach sigma/mean 0.23% at best "
        "(k = 64) at ff_hot, past its band of 0.168% (limit max 0.2%). The run folders lie "
        "in tests/cases/family/runs/spread_infeasible/runs"))
    return {"ratio16": sized, "current_4u": second, "spread_infeasible": spread}


def text(record):
    return json.dumps(record, indent=1) + "\n"


def main():
    for case, record in records().items():
        path = HERE / "runs" / case / "prediction.json"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text(record))
        print(f"written {path.relative_to(HERE)}")


if __name__ == "__main__":
    main()
