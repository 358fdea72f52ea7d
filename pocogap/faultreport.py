# ----------------------------------------------------------------------------
# faultreport.py   which planted faults a sign-off run judged
# ----------------------------------------------------------------------------

# Reads the [[fault]] entries of the project's sign-off configuration and the
# faults check of a run's report.json. A fault counts as judged when its item
# is there with the status pass (caught) or fail (not caught); a missing item,
# an error or any other status is not judged. Nothing is measured again here.

import json
import pathlib
import tomllib

JUDGED = {"pass": "caught", "fail": "not caught"}


class FaultReportError(Exception):
    pass


def configured_faults(config_path):
    """Names of the [[fault]] entries, in the configuration's order."""
    path = pathlib.Path(config_path)
    try:
        config = tomllib.loads(path.read_text())
    except OSError as error:
        raise FaultReportError(f"{path}: cannot read ({error.strerror})") from None
    except tomllib.TOMLDecodeError as error:
        raise FaultReportError(f"{path}: garbled configuration ({error})") from None
    entries = config.get("fault")
    if not isinstance(entries, list) or not entries:
        raise FaultReportError(f"{path}: no [[fault]] entry")
    names = []
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict):
            raise FaultReportError(f"{path}: fault {index + 1} is not a table")
        name = entry.get("name")
        if name is None and isinstance(entry.get("patch"), str):
            name = pathlib.PurePosixPath(entry["patch"]).stem
        if not isinstance(name, str) or not name:
            raise FaultReportError(f"{path}: fault {index + 1} has neither name nor patch")
        if name in names:
            raise FaultReportError(f"{path}: fault {name} is listed twice")
        names.append(name)
    return names


def fault_items(report_path):
    """{name: (status, text)} of the faults check of a report.json."""
    path = pathlib.Path(report_path)
    try:
        report = json.loads(path.read_text())
    except OSError as error:
        raise FaultReportError(f"{path}: cannot read ({error.strerror})") from None
    except json.JSONDecodeError as error:
        raise FaultReportError(f"{path}: garbled report ({error})") from None
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise FaultReportError(f"{path}: no checks in the report")
    faults = checks.get("faults")
    if not isinstance(faults, dict):
        raise FaultReportError(f"{path}: the faults check did not run")
    items = faults.get("items")
    if not isinstance(items, list):
        raise FaultReportError(f"{path}: the faults check has no items")
    found = {}
    for item in items:
        if (not isinstance(item, dict) or not isinstance(item.get("name"), str)
                or not isinstance(item.get("status"), str)):
            raise FaultReportError(f"{path}: a fault item without a name or status: {item!r}")
        found[item["name"]] = (item["status"], str(item.get("text", "")))
    return found


def judge(names, items):
    """(lines, missed): one line per configured fault, and those not judged."""
    lines, missed = [], []
    for name in names:
        if name not in items:
            lines.append(f"fault {name}: NOT JUDGED, no item in the report")
            missed.append(name)
            continue
        status, text = items[name]
        if status in JUDGED:
            lines.append(f"fault {name}: {JUDGED[status]}: {text}")
        else:
            lines.append(f"fault {name}: NOT JUDGED ({status}): {text}")
            missed.append(name)
    return lines, missed


def report(report_path, config_path):
    names = configured_faults(config_path)
    lines, missed = judge(names, fault_items(report_path))
    if missed:
        lines.append(f"{len(missed)} of {len(names)} faults not judged: {', '.join(missed)}")
    else:
        lines.append(f"all {len(names)} faults judged")
    return "\n".join(lines), not missed
