# ----------------------------------------------------------------------------
# test_spec.py   specification reader and its errors
# ----------------------------------------------------------------------------

import os
import pathlib
import re
import shutil

import pytest

from pocogap import cli, kit
from pocogap.spec import (DEVICE_ROLES, SIZING_ROWS, TEMP_RANGE, DeviceSize, SpecError,
                          load_spec)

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


def _in_row(name, pattern, replacement):
    def edit(text):
        blocks = text.split("[[spec]]")
        for index, block in enumerate(blocks):
            if re.search(rf'^name\s*=\s*"{name}"', block, re.M):
                changed = re.sub(pattern, replacement, block, count=1, flags=re.M)
                assert changed != block
                blocks[index] = changed
                return "[[spec]]".join(blocks)
        raise AssertionError(f"no row {name}")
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


def test_reads_the_scaled_device_sizes():
    spec = load_spec(LIMITS, DESIGN)
    assert spec.devices["clamp"] == DeviceSize(width=2e-6, length=1e-6, fingers=1,
                                               at_current=2.5e-6, power=3.0)
    assert spec.devices["startup"].power == 1.0
    assert spec.devices["mirror"].at_current is None


@pytest.mark.parametrize("current, width", [
    (1.5e-6, 2e-6),          # below at_current the width stays
    (2.5e-6, 2e-6),
    (2.5e-6 * 1.001, 2.01e-6),   # 2.006 um, rounded up to the next 10 nm
    (3.5e-6, 5.49e-6),       # 2 um * 1.4 ** 3 = 5.488 um
    (5e-6, 16e-6),           # exactly eight times, not rounded up a step
])
def test_scaled_width_follows_the_power_of_the_current(current, width):
    size = DeviceSize(width=2e-6, length=1e-6, fingers=1, at_current=2.5e-6, power=3.0)
    scaled = size.at(current)
    assert scaled.width == pytest.approx(width, abs=1e-12)
    assert (scaled.length, scaled.fingers, scaled.power) == (1e-6, 1, 3.0)


def test_unscaled_device_keeps_its_width_at_any_current():
    size = DeviceSize(width=10e-6, length=18e-6, fingers=1, parts=2)
    assert size.at(10e-6) is size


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


ROW_NAMES = ["core_dvbe_error", "vref_27", "drift", "supply_current", "settling",
             "phase_margin", "mc_spread", "hbt_vce", "dvbe_error", "ramp_start", "psrr_10k",
             "drift_trimmed", "shutdown_current", "line_regulation"]


def test_reads_every_row_in_file_order():
    spec = load_spec(LIMITS, DESIGN)
    assert [row.name for row in spec.rows] == ROW_NAMES
    every = tuple(corner.name for corner in spec.corners)

    vref = spec.row("vref_27")
    assert (vref.cell, vref.bench, vref.measure) == ("brokaw", "temp", "vref_27")
    assert (vref.minimum, vref.maximum, vref.unit) == (1.15, 1.30, "V")
    assert vref.corners == every
    assert (vref.stretch, vref.samples, vref.statistic, vref.at) == (False, None, None, {})

    spread = spec.row("mc_spread")
    assert (spread.samples, spread.statistic) == (40, "sigma/mean")
    assert spread.corners == ("tt", "ss_cold", "ff_hot")
    assert (spread.unit, spread.minimum) == ("", None)

    psrr = spec.row("psrr_10k")
    assert (psrr.minimum, psrr.maximum, psrr.stretch) == (40.0, None, True)
    assert isinstance(psrr.minimum, float)
    assert spec.row("ramp_start").at == {"tramp": ("10u", "1m")}
    assert spec.row("core_dvbe_error").figure == "core_dvbe.error_pct"
    assert spec.row("line_regulation").about == "VREF change for VDD from 3.0 to 3.6 V"


def test_reads_the_limits_the_sizing_uses():
    spec = load_spec(LIMITS, DESIGN)
    assert (spec.supply_max, spec.vce_max) == (25.0, 1.5)
    assert spec.dvbe_error_max == 2.0
    assert spec.drift_max == spec.row("drift").maximum
    assert spec.spread_max == spec.row("mc_spread").maximum


def test_missing_row_is_named():
    spec = load_spec(LIMITS, DESIGN)
    with pytest.raises(SpecError, match=re.escape(f"{LIMITS}: missing [[spec]] row 'gain'")):
        spec.row("gain")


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
    ("at_current = 2.5e-6, power = 3 }", "at_current = 2.5e-6 }", "'at_current' needs 'power'"),
    ("at_current = 2.5e-6, power = 3 }", "power = 3 }", "'power' needs 'at_current'"),
    ("at_current = 2.5e-6, power = 3 }", "at_current = 2.5e-6, power = 0 }",
     "'power' must be positive"),
    ("at_current = 2.5e-6, power = 3 }", "at_current = -2.5e-6, power = 3 }",
     "'at_current' must be positive"),
    ("at_current = 2.5e-6, power = 3 }", 'at_current = "2.5u", power = 3 }',
     "'at_current' must be float"),
    ("at_current = 2.5e-6, power = 3 }", "at_current = 2.5e-6, power = 3, pwr = 2 }",
     "unknown key 'pwr'"),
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

VALUES = {
    "process": "tt, ss, ff, sf, fs",
    "res":     "typ, bcs, wcs",
    "cap":     "typ, bcs, wcs",
    "hbt":     "typ, bcs, wcs",
}


@pytest.mark.parametrize("field", list(VALUES))
def test_nokit_section_is_refused(tmp_path, capsys, field):
    limits, design = _copy(tmp_path, limits=_in_corner(
        "ss_hot", rf"^{field}\s*=.*$", f'{field} = "nokit"'))
    message = (f"corner 'ss_hot': {field} 'nokit' is not a corner of the kit; "
               f"write one of {VALUES[field]}$")
    with pytest.raises(SpecError) as caught:
        load_spec(limits, design)
    assert "\n" not in str(caught.value)
    for prefix in ("mos_", "res_", "cap_", "hbt_", ".lib"):
        assert prefix not in str(caught.value)
    _refused(tmp_path, capsys, limits, design, message)


def test_corner_values_come_from_the_kit(tmp_path, capsys, monkeypatch):
    # A kit whose hbt_bcs has no mismatch twin offers only typ and wcs
    models = tmp_path / "pdk" / "ihp-sg13g2" / kit.MODELS
    models.mkdir(parents=True)
    for _, name, _ in kit.CORNER_LIBRARIES:
        shutil.copy(KIT_ROOT / kit.MODELS / name, models)
    library = models / "cornerHBT.lib"
    text = library.read_text()
    assert ".LIB hbt_bcs_mismatch" in text
    library.write_text(text.replace(".LIB hbt_bcs_mismatch", ".LIB hbt_bcs_spare"))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    limits, design = _copy(tmp_path)
    _refused(tmp_path, capsys, limits, design,
             "corner 'ff_cold': hbt 'bcs' is not a corner of the kit; write one of typ, wcs$")


@pytest.mark.parametrize("field, value", [("process", "TT"), ("process", "tt_stat"),
                                          ("hbt", "typ_mismatch"), ("res", "")])
def test_near_miss_section_is_refused(tmp_path, capsys, field, value):
    limits, design = _copy(tmp_path, limits=_in_corner(
        "ff_hot", rf"^{field}\s*=.*$", f'{field} = "{value}"'))
    _refused(tmp_path, capsys, limits, design,
             f"corner 'ff_hot': {field} '{value}' is not a corner of the kit; write one of ")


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


# ============================================================================
# Rows the sizing does not read
# ============================================================================

def test_string_limit_is_refused_by_size(tmp_path, capsys):
    limits, design = _copy(tmp_path, limits=_in_row(
        "line_regulation", r"^max\s*=.*$", 'max     = "3"'))
    _refused(tmp_path, capsys, limits, design, re.escape(
        f"{limits}: [[spec]] row 'line_regulation': 'max' must be a finite number, not '3'"))


ROW_REFUSALS = [
    # limits
    ("line_regulation", r"^max\s*=.*$", "max = true", "'max' must be a finite number, not True"),
    ("line_regulation", r"^max\s*=.*$", "max = nan", "'max' must be a finite number, not nan"),
    ("phase_margin", r"^min\s*=.*$", "min = -inf", "'min' must be a finite number, not -inf"),
    ("phase_margin", r"^min\s*=.*$", 'min = ["45"]', "'min' must be a finite number"),
    ("psrr_10k", r"^min\s*=.*\n", "", "needs a 'min' or a 'max'"),
    ("psrr_10k", r"^min\s*=.*$", "min = 40\nmax = 39.99", "'min' = 40 lies above 'max' = 39.99"),
    # keys and names
    ("settling", r"^about\s*=.*$", 'colour = "red"', "unknown key 'colour' = 'red'"),
    ("settling", r"^max\s*=.*$", "maximum = 10", "unknown key 'maximum' = 10"),
    ("line_regulation", r"^name\s*=.*$", 'name = "psrr_10k"',
     "row 14: 'name' = 'psrr_10k' repeats an earlier row"),
    ("settling", r"^name\s*=.*$", 'name = ""', "row 5: 'name' must be letters.*not ''"),
    ("settling", r"^name\s*=.*$", 'name = "settle time"', "row 5: 'name' must be letters"),
    ("settling", r"^name\s*=.*$", "name = 5", "row 5: 'name' must be letters.*not 5"),
    ("settling", r"^name\s*=.*\n", "", "row 5: missing key 'name'"),
    # figure
    ("hbt_vce", r"^figure\s*=.*\n", "", "missing key 'figure'"),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = "opvce_max"', "'figure' must read BENCH.NAME"),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = "op."', "'figure' must read .*not 'op.'"),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = ".vce_max"', "'figure' must read"),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = "op.vce max"', "'figure' must read"),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = "op.vce.max"', "'figure' must read"),
    ("hbt_vce", r"^figure\s*=.*$", "figure = 3", "'figure' must be a string, not 3"),
    # words
    ("hbt_vce", r"^unit\s*=.*$", "unit = 1", "'unit' must be a string, not 1"),
    ("hbt_vce", r"^about\s*=.*$", 'about = ["VCE"]', "'about' must be a string"),
    ("hbt_vce", r"^cell\s*=.*$", "cell = false", "'cell' must be a string, not False"),
    ("hbt_vce", r"^unit\s*=.*$", 'unit = "V"\nreason = 3', "'reason' must be a string, not 3"),
    ("psrr_10k", r"^stretch\s*=.*$", 'stretch = "yes"', "'stretch' must be true or false"),
    ("psrr_10k", r"^stretch\s*=.*$", "stretch = 1", "'stretch' must be true or false, not 1"),
    ("psrr_10k", r"^stretch\s*=.*$", 'out_of_reach = "one attempt"',
     "'out_of_reach' must be a list of records, not 'one attempt'"),
    # corners
    ("core_dvbe_error", r"^corners\s*=.*$", 'corners = ["typ"]',
     r"'corners' = \['typ'\] names 'typ', which is no corner of the table \(tt, ss_cold"),
    ("mc_spread", r"^corners\s*=.*$", 'corners = ["tt", "ss_cold", "ff_hot", "ff_warm"]',
     "names 'ff_warm', which is no corner"),
    ("core_dvbe_error", r"^reason\s*=.*\n", "",
     r"'corners' = \['tt'\] needs a 'reason' beside it"),
    ("core_dvbe_error", r"^reason\s*=.*$", 'reason = "  "', "needs a 'reason' beside it"),
    ("core_dvbe_error", r"^corners\s*=.*$", "corners = []", "'corners' must be a non-empty list"),
    ("core_dvbe_error", r"^corners\s*=.*$", 'corners = "tt"',
     "'corners' must be a non-empty list of corner names, not 'tt'"),
    ("core_dvbe_error", r"^corners\s*=.*$", "corners = [1]", "'corners' must be a non-empty"),
    ("core_dvbe_error", r"^corners\s*=.*$", 'corners = ["tt", "tt"]', "names a corner twice"),
    # mismatch
    ("hbt_vce", r"^max\s*=.*$", 'max = 1.5\nstatistic = "sigma"',
     "'statistic' = 'sigma' needs 'samples' beside it"),
    ("mc_spread", r"^statistic\s*=.*$", 'statistic = "median"',
     "'statistic' must be one of worst, mean, sigma, sigma/mean, 3sigma, not 'median'"),
    ("mc_spread", r"^statistic\s*=.*$", 'statistic = "Sigma"', "not 'Sigma'"),
    ("mc_spread", r"^samples\s*=.*$", "samples = 1", "'samples' must be a whole number of 2 or"),
    ("mc_spread", r"^samples\s*=.*$", "samples = 0", "'samples' must be a whole number"),
    ("mc_spread", r"^samples\s*=.*$", "samples = -40", "not -40"),
    ("mc_spread", r"^samples\s*=.*$", "samples = 40.0", "'samples' must be a whole number"),
    ("mc_spread", r"^samples\s*=.*$", "samples = true", "not True"),
    # conditions
    ("ramp_start", r"^at\s*=.*$", "at = {temp = [125, -40]}",
     r"'at.temp' = \[125, -40\] is reversed"),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = [-40, 27, 0]}", "does not rise throughout"),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = [27, 27]}", "does not rise throughout"),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = [-40.01, 125]}",
     r"'at.temp' = \[-40.01, 125\] holds -40.01 C, outside -40 C to 125 C"),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = [-40, 125.01]}", "holds 125.01 C, outside"),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = 150}", "holds 150 C, outside"),
    ("ramp_start", r"^at\s*=.*$", 'at = {temp = ["hot"]}', "'at.temp' must be numbers in C"),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = true}", "'at.temp' must be a number, a string"),
    ("ramp_start", r"^at\s*=.*$", 'at = {vdd = "3.3"}', "'at.vdd' must be positive numbers"),
    ("ramp_start", r"^at\s*=.*$", "at = {vdd = [3.0, 0]}", "'at.vdd' must be positive numbers"),
    ("ramp_start", r"^at\s*=.*$", "at = {tramp = []}",
     "'at.tramp' must be a number, a string or a non-empty list of them, not \\[\\]"),
    ("ramp_start", r"^at\s*=.*$", "at = {tramp = [[1]]}", "'at.tramp' must be a number"),
    ("ramp_start", r"^at\s*=.*$", "at = {tramp = {slow = 1}}", "'at.tramp' must be a number"),
    ("ramp_start", r"^at\s*=.*$", "at = {tramp = nan}", "'at.tramp' must be a number"),
    ("ramp_start", r"^at\s*=.*$", 'at = {"t ramp" = 1}', "'at' key 't ramp' is not a parameter"),
    ("ramp_start", r"^at\s*=.*$", 'at = "tramp"', "'at' must be a table, not 'tramp'"),
]


@pytest.mark.parametrize("row, pattern, replacement, message", ROW_REFUSALS)
def test_garbled_row_is_refused(tmp_path, row, pattern, replacement, message):
    limits, design = _copy(tmp_path, limits=_in_row(row, pattern, replacement))
    with pytest.raises(SpecError, match=message) as caught:
        load_spec(limits, design)
    # the file and the row are named
    text = str(caught.value)
    assert text.startswith(f"{limits}: [[spec]] row ")
    assert f"row '{row}'" in text or re.search(r"row \d+:", text)


ROW_ACCEPTS = [
    ("psrr_10k", r"^min\s*=.*$", "min = 40\nmax = 40", "maximum", 40.0),
    ("psrr_10k", r"^min\s*=.*$", "min = -3", "minimum", -3.0),
    ("line_regulation", r"^max\s*=.*$", "max = 3.0", "maximum", 3.0),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = [-40, 125]}", "at", {"temp": (-40.0, 125.0)}),
    ("ramp_start", r"^at\s*=.*$", "at = {temp = -40.0}", "at", {"temp": (-40.0,)}),
    ("ramp_start", r"^at\s*=.*$", 'at = {temp = [-40, 27, 125], cload = ["1p", "4p"]}', "at",
     {"temp": (-40.0, 27.0, 125.0), "cload": ("1p", "4p")}),
    ("ramp_start", r"^at\s*=.*$", 'at = {vdd = [3.0, 3.6], tramp = [1e-5, "1m"]}', "at",
     {"vdd": (3.0, 3.6), "tramp": (1e-5, "1m")}),
    ("ramp_start", r"^at\s*=.*$", "at = {}", "at", {}),
    ("mc_spread", r"^samples\s*=.*$", "samples = 2", "samples", 2),
    ("mc_spread", r"^statistic\s*=.*$", 'statistic = "3sigma"', "statistic", "3sigma"),
    ("mc_spread", r"^statistic\s*=.*$", 'statistic = "worst"', "statistic", "worst"),
    ("mc_spread", r"^statistic\s*=.*\n", "", "statistic", None),
    ("mc_spread", r"^corners\s*=.*$", 'corners = ["ff_hot", "tt"]', "corners", ("ff_hot", "tt")),
    ("settling", r"^max\s*=.*$", 'max = 10\nreason = "written for the table"', "corners",
     ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "sf_cold", "fs_hot")),
    ("psrr_10k", r"^stretch\s*=.*$", "stretch = false", "stretch", False),
    ("psrr_10k", r"^stretch\s*=.*$", "stretch = true\nout_of_reach = []", "stretch", True),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = "brokaw.area_um2"', "measure", "area_um2"),
    ("hbt_vce", r"^figure\s*=.*$", 'figure = "$top.area_um2"', "bench", "$top"),
    ("hbt_vce", r"^cell\s*=.*\n", "", "cell", ""),
    ("phase_margin", r"^unit\s*=.*\n", "", "unit", ""),
]


@pytest.mark.parametrize("row, pattern, replacement, field, value", ROW_ACCEPTS)
def test_row_at_the_edge_is_read(tmp_path, row, pattern, replacement, field, value):
    limits, design = _copy(tmp_path, limits=_in_row(row, pattern, replacement))
    assert getattr(load_spec(limits, design).row(row), field) == value


def test_row_names_take_the_signoff_characters(tmp_path):
    limits, design = _copy(tmp_path, limits=_in_row(
        "settling", r"^name\s*=.*$", 'name = "settle.2pF+fast-edge"'))
    assert "settle.2pF+fast-edge" in [row.name for row in load_spec(limits, design).rows]


def test_spec_row_not_a_table_is_refused(tmp_path):
    def strings(text):
        head = text[:text.index("[[spec]]")]
        return head.replace('kit  = "ihp-sg13g2"', 'kit  = "ihp-sg13g2"\nspec = ["vref_27"]')
    limits, design = _copy(tmp_path, limits=strings)
    with pytest.raises(SpecError, match=r"\[\[spec\]\] row 1: not a table"):
        load_spec(limits, design)


def test_no_rows_is_refused(tmp_path):
    limits, design = _copy(tmp_path, limits=lambda text: text[:text.index("[[spec]]")])
    with pytest.raises(SpecError, match=r"no \[\[spec\]\] rows"):
        load_spec(limits, design)


# ============================================================================
# Rows the sizing reads
# ============================================================================

@pytest.mark.parametrize("name", list(SIZING_ROWS))
def test_missing_sizing_row_is_named(tmp_path, name):
    limits, design = _copy(tmp_path, limits=_in_row(name, r"^name\s*=.*$",
                                                    f'name = "{name}_spare"'))
    with pytest.raises(SpecError, match=re.escape(
            f"{limits}: missing [[spec]] row '{name}', which the sizing reads")):
        load_spec(limits, design)


@pytest.mark.parametrize("name, key", [
    ("vref_27", "min"), ("vref_27", "max"), ("drift", "max"), ("supply_current", "max"),
    ("hbt_vce", "max"), ("mc_spread", "max"), ("core_dvbe_error", "max"),
])
def test_missing_sizing_limit_is_named(tmp_path, name, key):
    # A lone max becomes a min, so the row itself stays legal
    if name == "vref_27":
        edit = _in_row(name, rf"^{key}\s*=.*\n", "")
    else:
        edit = _in_row(name, r"^max(\s*=.*)$", r"min\1")
    limits, design = _copy(tmp_path, limits=edit)
    with pytest.raises(SpecError, match=re.escape(
            f"[[spec]] row '{name}': missing key '{key}', which the sizing reads")):
        load_spec(limits, design)


@pytest.mark.parametrize("name", [name for name in SIZING_ROWS if name != "vref_27"])
@pytest.mark.parametrize("limit, accepted", [(0, False), (-1, False), (1e-9, True)])
def test_sizing_maximum_must_be_positive(tmp_path, name, limit, accepted):
    limits, design = _copy(tmp_path, limits=_in_row(name, r"^max\s*=.*$", f"max = {limit}"))
    if accepted:
        assert load_spec(limits, design).row(name).maximum == limit
    else:
        with pytest.raises(SpecError, match=rf"row '{name}': 'max' must be positive"):
            load_spec(limits, design)


# ============================================================================
# Lowest branch current
# ============================================================================

def _branch_current_min(value):
    return lambda text: re.sub(r"^branch_current_min\s*=.*$", f"branch_current_min = {value}",
                               text, count=1, flags=re.M)


def _without_branch_current_min(text):
    return re.sub(r"^branch_current_min\s*=.*\n", "", text, count=1, flags=re.M)


def test_branch_current_min_is_read_from_the_design():
    core = load_spec(LIMITS, DESIGN).core
    assert (core.branch_current_min, core.branch_current) == (2.0e-6, 2.5e-6)


def test_branch_current_min_defaults_to_branch_current(tmp_path):
    limits, design = _copy(tmp_path, design=_without_branch_current_min)
    assert "branch_current_min" not in design.read_text()
    core = load_spec(limits, design).core
    assert core.branch_current_min == core.branch_current == 2.5e-6


@pytest.mark.parametrize("value", ["2.5e-6", "1e-6", "1e-9"])
def test_branch_current_min_is_read(tmp_path, value):
    limits, design = _copy(tmp_path, design=_branch_current_min(value))
    assert load_spec(limits, design).core.branch_current_min == float(value)


@pytest.mark.parametrize("value, message", [
    ("2.5001e-6", "'branch_current_min' 2.5001e-06 A lies above branch_current 2.5e-06 A"),
    ("inf", "'branch_current_min' inf A lies above"),
    ("0", "'branch_current_min' must be positive, not 0.0"),
    ("-1e-6", "'branch_current_min' must be positive"),
    ("nan", "'branch_current_min' must be positive, not nan"),
    ('"1u"', "'branch_current_min' must be float, not '1u'"),
    ("true", "'branch_current_min' must be float, not True"),
])
def test_branch_current_min_is_refused(tmp_path, value, message):
    limits, design = _copy(tmp_path, design=_branch_current_min(value))
    with pytest.raises(SpecError, match=re.escape(message)):
        load_spec(limits, design)
