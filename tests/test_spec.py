# ----------------------------------------------------------------------------
# test_spec.py   specification reader and its errors
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil

import pytest

from pocogap import cli, kit
from pocogap.spec import DEVICE_ROLES, TEMP_RANGE, DeviceSize, SpecError, load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brokaw.limits.toml"
DESIGN = ROOT / "designs" / "brokaw.toml"
KIT_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"


def _copy(tmp_path, limits=None, design=None):
    limits_text = LIMITS.read_text()
    design_text = DESIGN.read_text()
    if limits:
        limits_text = limits(limits_text)
    if design:
        design_text = design(design_text)
    limits_path = tmp_path / "limits.toml"
    design_path = tmp_path / "design.toml"
    limits_path.write_text(limits_text)
    design_path.write_text(design_text)
    return limits_path, design_path


def _files(folder):
    return sorted(path.name for path in folder.iterdir())


def _in_corner(name, pattern, replacement):
    def edit(text):
        blocks = text.split("[[corner]]")
        for index, block in enumerate(blocks):
            if re.search(rf'^name\s*=\s*"{name}"', block, re.M):
                changed = re.sub(pattern, replacement, block, count=1, flags=re.M)
                assert changed != block
                blocks[index] = changed
                return "[[corner]]".join(blocks)
        raise AssertionError(f"no corner {name}")
    return edit


def _refused(tmp_path, capsys, limits, design, message):
    with pytest.raises(SpecError, match=message):
        load_spec(limits, design)
    build = tmp_path / "build" / "brokaw"
    assert cli.main(["size", "--limits", str(limits), "--design", str(design),
                     "--build", str(build)]) == 1
    assert re.search(message, capsys.readouterr().err)
    assert not (tmp_path / "build").exists()


# ============================================================================
# Normal reading
# ============================================================================

def test_reads_targets_and_corners():
    spec = load_spec(LIMITS, DESIGN)
    assert spec.kit == "ihp-sg13g2"
    assert spec.kit_root.is_dir()
    assert [corner.name for corner in spec.corners][:2] == ["tt", "ss_cold"]
    assert spec.corners[0].hbt == "typ"
    assert spec.corners[1].hbt == "wcs"
    assert spec.hot_temp == 125.0
    assert spec.cold_temp == -40.0
    assert (spec.vref_min, spec.vref_max) == (1.15, 1.30)
    assert spec.spread_max == pytest.approx(0.008333)
    assert spec.core.emitter_ratio == 8
    assert spec.core.qa_candidates[0] == 1
    assert spec.resistor.r2_units_max == 16
    assert spec.resistor.odd_units_max == 4
    assert spec.output.vref_target == 1.225
    assert spec.output.divider_current == 4e-6
    assert spec.drift_max == 60.0


def test_reads_the_device_sizes():
    spec = load_spec(LIMITS, DESIGN)
    assert set(spec.devices) == set(DEVICE_ROLES)
    assert spec.devices["mirror"] == DeviceSize(width=10e-6, length=18e-6, fingers=1, parts=2)
    assert spec.devices["output"].parts == 1
    assert spec.devices["trim_switch"] == DeviceSize(width=32e-6, length=0.5e-6, fingers=4)
    assert spec.compensation.cap_side == 40.8e-6
    assert spec.compensation.nulling_units == 7
    assert spec.compensation.collector_cap_side == 20e-6


def test_locked_corners_read_unchanged():
    spec = load_spec(LIMITS, DESIGN)
    rows = [(corner.name, corner.process, corner.res, corner.cap, corner.hbt, corner.vdd,
             corner.temp) for corner in spec.corners]
    assert rows == [
        ("tt",      "tt", "typ", "typ", "typ", 3.3,   27.0),
        ("ss_cold", "ss", "wcs", "wcs", "wcs", 3.3,  -40.0),
        ("ss_hot",  "ss", "wcs", "wcs", "wcs", 3.3,  125.0),
        ("ff_cold", "ff", "bcs", "bcs", "bcs", 3.3,  -40.0),
        ("ff_hot",  "ff", "bcs", "bcs", "bcs", 3.3,  125.0),
        ("sf_cold", "sf", "bcs", "bcs", "wcs", 3.3,  -40.0),
        ("fs_hot",  "fs", "wcs", "wcs", "bcs", 3.3,  125.0),
    ]
    assert spec.typical.name == "tt"
    assert (spec.cold_temp, spec.hot_temp) == TEMP_RANGE


@pytest.mark.parametrize("mismatch", [False, True])
def test_locked_corners_map_to_existing_sections(mismatch):
    spec = load_spec(LIMITS, DESIGN)
    for corner in spec.corners:
        sections = kit.corner_sections(spec.kit_root, corner, mismatch)
        assert [path.name for path, _ in sections] == [
            "cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib", "cornerHBT.lib"]
        for path, name in sections:
            assert path.parent == spec.kit_root / kit.MODELS
            assert kit.section(path, name)[-1].lower().startswith(".endl")
        names = [name for _, name in sections]
        suffix = "_mismatch" if mismatch else ""
        assert names == [f"mos_{corner.process}{suffix}", f"res_{corner.res}{suffix}",
                         f"cap_{corner.cap}{suffix}", f"hbt_{corner.hbt}{suffix}"]


def test_corner_without_res_cap_hbt_is_typical(tmp_path):
    def drop(text):
        for field in ("res", "cap", "hbt"):
            text = _in_corner("ss_cold", rf"^{field}\s*=.*\n", "")(text)
        return text
    limits, design = _copy(tmp_path, limits=drop)
    spec = load_spec(limits, design)
    corner = [corner for corner in spec.corners if corner.name == "ss_cold"][0]
    assert (corner.process, corner.res, corner.cap, corner.hbt) == ("ss", "typ", "typ", "typ")
    assert [line.split()[-1] for line in kit.header_lines(spec.kit_root, corner)] == [
        "mos_ss", "res_typ", "cap_typ", "hbt_typ"]


# ============================================================================
# Errors
# ============================================================================

def test_malformed_toml_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: text.replace("[core]", "[core"))
    with pytest.raises(SpecError, match="malformed TOML"):
        load_spec(limits, design)
    assert _files(tmp_path) == ["design.toml", "limits.toml"]


def test_missing_key_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: re.sub(
        r"\nbranch_current[^\n]*", "", text))
    with pytest.raises(SpecError, match="missing key 'branch_current'"):
        load_spec(limits, design)


def test_missing_limits_file_stops(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        load_spec(tmp_path / "absent.toml", DESIGN)


def test_wrong_kit_stops(tmp_path):
    def nokit(text):
        return text.replace('kit = "ihp-sg13g2"', 'kit = "nokit"').replace(
            'kit  = "ihp-sg13g2"', 'kit  = "nokit"')
    limits, design = _copy(tmp_path, limits=nokit, design=nokit)
    with pytest.raises(SpecError, match="kit 'nokit' is not installed"):
        load_spec(limits, design)
    assert _files(tmp_path) == ["design.toml", "limits.toml"]


def test_kit_mismatch_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: text.replace(
        'kit = "ihp-sg13g2"', 'kit = "nokit"'))
    with pytest.raises(SpecError, match="differs"):
        load_spec(limits, design)


# ln 4 gives 8 x 25.9 mV x 1.386 = 287 mV of PTAT voltage, above the 250 mV
# needed, and ln 3 gives 227 mV, below it
@pytest.mark.parametrize("ratio, reaches", [(8, True), (4, True), (3, False), (2, False)])
def test_ratio_against_the_window(tmp_path, ratio, reaches):
    limits, design = _copy(tmp_path, design=lambda text: re.sub(
        r"emitter_ratio\s*=\s*8", f"emitter_ratio = {ratio}", text))
    if reaches:
        assert load_spec(limits, design).core.emitter_ratio == ratio
    else:
        with pytest.raises(SpecError, match="cannot reach"):
            load_spec(limits, design)
    assert _files(tmp_path) == ["design.toml", "limits.toml"]


def test_target_outside_window_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: re.sub(
        r"vref_target\s*=\s*1.225", "vref_target = 1.305", text))
    with pytest.raises(SpecError, match="outside"):
        load_spec(limits, design)


def test_wrong_type_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: re.sub(
        r"r1_units\s*=\s*4", 'r1_units = "four"', text))
    with pytest.raises(SpecError, match="must be int"):
        load_spec(limits, design)


@pytest.mark.parametrize("old, new, message", [
    ("mirror           = { w = 10e-6, l = 18e-6, parts = 2 }", "", "missing key 'mirror'"),
    ("parts = 2 } # MPA", "parts = 0 } # MPA", "'parts' must be positive"),
    ("startup          = {", "kickstart        = {", "missing key 'startup'"),
    ("[devices]\n", "[devices]\nbooster = { w = 1e-6, l = 1e-6 }\n", "unknown device 'booster'"),
    ("l = 18e-6 }", "l = -18e-6 }", "'l' must be positive"),
    ("ng = 4 }", "ng = 4.5 }", "'ng' must be int"),
    ("divider_current  = 4e-6", "", "missing key 'divider_current'"),
    ("nulling_units    = 7", "nulling_units    = 0", "'nulling_units' must be positive"),
    ("collector_cap_side = 20e-6", "", "missing key 'collector_cap_side'"),
    ("[compensation]", "[compensate]", "missing table \\[compensation\\]"),
])
def test_garbled_device_choice_stops(tmp_path, old, new, message):
    def edit(text):
        assert old in text
        return text.replace(old, new, 1)

    limits, design = _copy(tmp_path, design=edit)
    with pytest.raises(SpecError, match=message):
        load_spec(limits, design)


def test_missing_drift_row_stops(tmp_path):
    limits, design = _copy(tmp_path, limits=lambda text: text.replace(
        'name   = "drift"', 'name   = "tilt"'))
    with pytest.raises(SpecError, match="missing \\[\\[spec\\]\\] row 'drift'"):
        load_spec(limits, design)


def test_unknown_resistor_device_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: text.replace('"rppd"', '"rhigh"'))
    with pytest.raises(SpecError, match="only rppd"):
        load_spec(limits, design)


def test_pdk_root_unset_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpecError, match="PDK_ROOT"):
        load_spec(LIMITS, DESIGN)


# ============================================================================
# Corners the kit cannot simulate
# ============================================================================

SECTIONS = {
    "process": ("cornerMOShv.lib", "mos_tt, mos_ss, mos_ff, mos_sf, mos_fs"),
    "res":     ("cornerRES.lib",   "res_typ, res_bcs, res_wcs"),
    "cap":     ("cornerCAP.lib",   "cap_typ, cap_bcs, cap_wcs"),
    "hbt":     ("cornerHBT.lib",   "hbt_typ, hbt_bcs, hbt_wcs"),
}


@pytest.mark.parametrize("field", list(SECTIONS))
def test_nokit_section_is_refused(tmp_path, capsys, field):
    limits, design = _copy(tmp_path, limits=_in_corner(
        "ss_hot", rf"^{field}\s*=.*$", f'{field} = "nokit"'))
    library, existing = SECTIONS[field]
    message = (f"corner 'ss_hot': {field} 'nokit' names no section of {library}, "
               f"whose sections are {existing}$")
    _refused(tmp_path, capsys, limits, design, message)


@pytest.mark.parametrize("field, value", [("process", "TT"), ("process", "tt_stat"),
                                          ("hbt", "typ_mismatch"), ("res", "")])
def test_near_miss_section_is_refused(tmp_path, capsys, field, value):
    limits, design = _copy(tmp_path, limits=_in_corner(
        "ff_hot", rf"^{field}\s*=.*$", f'{field} = "{value}"'))
    _refused(tmp_path, capsys, limits, design,
             f"corner 'ff_hot': {field} '{value}' names no section")


@pytest.mark.parametrize("name, temp", [("ss_cold", -40.01), ("ss_hot", 125.01),
                                        ("tt", 200), ("tt", "nan")])
def test_temperature_past_the_range_is_refused(tmp_path, capsys, name, temp):
    limits, design = _copy(tmp_path, limits=_in_corner(name, r"^temp\s*=.*$",
                                                       f"temp = {temp}"))
    _refused(tmp_path, capsys, limits, design,
             rf"corner '{name}': temp \S+ C lies outside -40 C to 125 C")


@pytest.mark.parametrize("name, temp", [("ss_cold", -40), ("ss_hot", 125.0)])
def test_temperature_at_the_range_is_read(tmp_path, name, temp):
    limits, design = _copy(tmp_path, limits=_in_corner(name, r"^temp\s*=.*$",
                                                       f"temp = {temp}"))
    assert any(corner.temp == temp for corner in load_spec(limits, design).corners)


@pytest.mark.parametrize("vdd", [0, -3.3])
def test_supply_not_positive_is_refused(tmp_path, capsys, vdd):
    limits, design = _copy(tmp_path, limits=_in_corner("tt", r"^vdd\s*=.*$", f"vdd = {vdd}"))
    _refused(tmp_path, capsys, limits, design, "corner 'tt': 'vdd' must be positive")


@pytest.mark.parametrize("line, message", [
    ("res = 3", "'res' must be str"),
    ('temp = "hot"', "'temp' must be float"),
    ('vdd = "3.3"', "'vdd' must be float"),
])
def test_garbled_corner_field_is_refused(tmp_path, capsys, line, message):
    field = line.split()[0]
    limits, design = _copy(tmp_path, limits=_in_corner("ss_hot", rf"^{field}\s*=.*$", line))
    _refused(tmp_path, capsys, limits, design, f"corner 3: {message}")


def test_corner_not_a_table_is_refused(tmp_path, capsys):
    def strings(text):
        head, rest = text.split("[[corner]]", 1)
        return head + 'corner = ["tt"]\n\n' + rest[rest.index("[[spec]]"):]
    limits, design = _copy(tmp_path, limits=strings)
    _refused(tmp_path, capsys, limits, design, "corner 1: not a table")


def test_no_typical_corner_is_refused(tmp_path, capsys):
    limits, design = _copy(tmp_path, limits=_in_corner("tt", r"^process\s*=.*$",
                                                       'process = "ss"'))
    _refused(tmp_path, capsys, limits, design, "no corner is typical")


@pytest.mark.parametrize("drop", ["cornerMOShv.lib", "cornerCAP.lib"])
def test_missing_corner_library_is_refused(tmp_path, capsys, monkeypatch, drop):
    models = tmp_path / "pdk" / "ihp-sg13g2" / kit.MODELS
    models.mkdir(parents=True)
    for _, name, _ in kit.CORNER_LIBRARIES:
        if name != drop:
            shutil.copy(KIT_ROOT / kit.MODELS / name, models)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    limits, design = _copy(tmp_path)
    _refused(tmp_path, capsys, limits, design,
             f"the corners cannot be checked, .*{drop}: cannot read")
