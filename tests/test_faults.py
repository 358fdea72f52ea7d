# ----------------------------------------------------------------------------
# test_faults.py   the planted fault patches change what they name, and only that
# ----------------------------------------------------------------------------

# Each patch of tests/faults is applied to a copy of the package, and the
# description that the copy writes for a fixed sizing is compared with the
# one that the project writes.

import copy
import json
import pathlib
import shutil
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
FAULTS = ROOT / "tests" / "faults"
SCRIPT = ROOT / "tests" / "cases" / "fault_description.py"
TRIM_CODE = 8
EN_GATES = {"EN": "VDD", "ENB": "VSS"}     # each enable net and its enabled level
EN_INVERTER = {"MIP", "MIN"}


def _describe(package_root):
    done = subprocess.run([sys.executable, str(SCRIPT), str(package_root), str(ROOT)],
                          capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def _patched(tmp_path, name, faults=FAULTS):
    copy_root = tmp_path / name
    shutil.copytree(ROOT / "pocogap", copy_root / "pocogap",
                    ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                           str(faults / f"{name}.patch")],
                          cwd=copy_root, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout + done.stderr
    return _describe(copy_root)


@pytest.fixture(scope="module")
def clean():
    return _describe(ROOT)


def _core(description):
    return description["cells"]["brokaw_core"]


def _cell(description):
    return description["cells"]["brokaw"]


def _group_units(group):
    return group["series"] / group["parallel"]


def r2_at_code(description, code=TRIM_CODE):
    """R2 in unit sections: the core's fixed units, the odd section and the
    trim sections that the code leaves in circuit."""
    fixed = _core(description)["resistor"]["units"].count("R2")
    groups = {group["name"]: group for group in _cell(description)["resistor"]["groups"]}
    total = fixed + _group_units(groups["RO"])
    for bit in range(4):
        if not code >> bit & 1:
            total += _group_units(groups[f"RT{bit}"])
    return total


def _without(description, *paths):
    # a deep copy with the named entries removed, paths as key tuples
    trimmed = copy.deepcopy(description)
    for path in paths:
        place = trimmed
        for key in path[:-1]:
            place = place[key]
        del place[path[-1]]
    return trimmed


def _devices(description):
    return {device["name"]: device for device in _cell(description)["devices"]}


# ============================================================================
# r2_unit_short
# ============================================================================

def test_r2_at_code_8_of_the_project(clean):
    # 14 fixed units, the one-unit odd section and 1/2 + 1/4 + 1/8 of the trim
    assert r2_at_code(clean) == 15.875


def test_r2_unit_short_drops_r2_by_one_unit(clean, tmp_path):
    faulty = _patched(tmp_path, "r2_unit_short")
    assert r2_at_code(faulty) == r2_at_code(clean) - 1
    units = ("cells", "brokaw_core", "resistor", "units")
    assert _without(faulty, units) == _without(clean, units)
    for name in ("R1", "D"):
        assert (_core(faulty)["resistor"]["units"].count(name)
                == _core(clean)["resistor"]["units"].count(name))


# ============================================================================
# emitter_ratio_1
# ============================================================================

def test_emitter_ratio_1_gives_qb_k_instances(clean, tmp_path):
    faulty = _patched(tmp_path, "emitter_ratio_1")
    clean_rows = "".join(_core(clean)["hbt"]["rows"])
    rows = "".join(_core(faulty)["hbt"]["rows"])
    k = clean_rows.count("A")
    assert clean_rows.count("B") == 8 * k
    assert rows.count("A") == k
    assert rows.count("B") == k
    # R1, R2 and the divider as they were
    assert _core(faulty)["resistor"] == _core(clean)["resistor"]
    assert _cell(faulty) == _cell(clean)
    hbt_rows = ("cells", "brokaw_core", "hbt", "rows")
    assert _without(faulty, hbt_rows) == _without(clean, hbt_rows)


# ============================================================================
# startup_removed
# ============================================================================

def test_startup_removed_leaves_out_msx_and_its_wiring(clean, tmp_path):
    faulty = _patched(tmp_path, "startup_removed")
    before, after = _devices(clean), _devices(faulty)
    assert set(before) - set(after) == {"MSX"}
    assert set(after) <= set(before)
    for name, device in after.items():
        assert device == before[name], name
    # the start-up's node SX is left on its series switch alone
    assert [name for name, device in after.items() if "SX" in device["nets"].values()] == ["MSE"]
    # its row loses MSX and keeps its end dummies
    rows_before = {row["name"]: row["devices"] for row in _cell(clean)["rows"]["mos"]}
    rows_after = {row["name"]: row["devices"] for row in _cell(faulty)["rows"]["mos"]}
    assert rows_after["nmos_startup"] == [name for name in rows_before["nmos_startup"]
                                          if name != "MSX"]
    others = ("cells", "brokaw", "devices"), ("cells", "brokaw", "rows", "mos")
    assert _without(faulty, *others) == _without(clean, *others)
    assert {k: v for k, v in rows_after.items() if k != "nmos_startup"} == \
        {k: v for k, v in rows_before.items() if k != "nmos_startup"}


# ============================================================================
# clamp_removed
# ============================================================================

def test_clamp_removed_leaves_out_mpc_and_its_wiring(clean, tmp_path):
    faulty = _patched(tmp_path, "clamp_removed")
    before, after = _devices(clean), _devices(faulty)
    assert set(before) - set(after) == {"MPC"}
    assert set(after) <= set(before)
    for name, device in after.items():
        assert device == before[name], name
    # VC keeps the cascodes, their bias, the diode and the enable and
    # start-up switches; no device joins VC to VSS through XA any more
    mpc = before["MPC"]["nets"]
    assert mpc == {"d": "VSS", "g": "XA", "s": "VC", "b": "VDD"}
    assert not [name for name, device in after.items()
                if device["nets"].get("g") == "XA" and "VC" in device["nets"].values()
                and "VSS" in device["nets"].values()]
    # its row loses MPC and keeps its end dummies
    rows_before = {row["name"]: row["devices"] for row in _cell(clean)["rows"]["mos"]}
    rows_after = {row["name"]: row["devices"] for row in _cell(faulty)["rows"]["mos"]}
    assert rows_after["pmos_output"] == [name for name in rows_before["pmos_output"]
                                         if name != "MPC"]
    assert {k: v for k, v in rows_after.items() if k != "pmos_output"} == \
        {k: v for k, v in rows_before.items() if k != "pmos_output"}
    others = ("cells", "brokaw", "devices"), ("cells", "brokaw", "rows", "mos")
    assert _without(faulty, *others) == _without(clean, *others)


# ============================================================================
# en_ignored
# ============================================================================

def test_en_ignored_changes_only_the_gates_of_the_en_switches(clean, tmp_path):
    faulty = _patched(tmp_path, "en_ignored")
    before, after = _devices(clean), _devices(faulty)
    assert set(after) == set(before)
    switches = {name for name, device in before.items()
                if device["nets"].get("g") in EN_GATES and name not in EN_INVERTER}
    assert switches == {"MEA", "MEB", "MER", "MEN", "MEC", "MSE"}
    for name, device in before.items():
        if name in switches:
            expected = dict(device, nets=dict(device["nets"], g=EN_GATES[device["nets"]["g"]]))
            assert after[name] == expected, name
        else:
            assert after[name] == device, name
    # EN still reaches the inverter, which no switch reads any more
    assert {name for name, device in after.items() if "EN" in device["nets"].values()} \
        == EN_INVERTER
    devices = ("cells", "brokaw", "devices")
    assert _without(faulty, devices) == _without(clean, devices)


# ============================================================================
# The comparisons themselves
# ============================================================================

def test_a_patch_that_does_not_apply_fails(tmp_path):
    faults = tmp_path / "faults"
    faults.mkdir()
    (faults / "broken.patch").write_text(
        "deliberate test bug: a hunk that matches nothing\n\n"
        "--- a/pocogap/design.py\n+++ b/pocogap/design.py\n"
        "@@ -1,1 +1,1 @@\n-no such line\n+another line\n")
    with pytest.raises(AssertionError):
        _patched(tmp_path, "broken", faults)


def test_r2_of_a_description_without_its_odd_section_fails(clean):
    garbled = copy.deepcopy(clean)
    _cell(garbled)["resistor"]["groups"] = [group for group in _cell(garbled)["resistor"]["groups"]
                                            if group["name"] != "RO"]
    with pytest.raises(KeyError):
        r2_at_code(garbled)


def test_r2_at_code_follows_the_trim_bits(clean):
    # code 15 bypasses every trim section, code 0 none
    assert r2_at_code(clean, 15) == 15.0
    assert r2_at_code(clean, 0) == 16.875


def test_every_patch_says_it_is_a_deliberate_test_bug():
    for patch in sorted(FAULTS.glob("*.patch")):
        assert "deliberate test bug" in patch.read_text().splitlines()[0].lower(), patch.name
