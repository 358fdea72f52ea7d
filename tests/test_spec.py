# ----------------------------------------------------------------------------
# test_spec.py   specification reader and its errors
# ----------------------------------------------------------------------------

import pathlib
import re

import pytest

from pocogap.spec import SpecError, load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brokaw.limits.toml"
DESIGN = ROOT / "designs" / "brokaw.toml"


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
    assert spec.output.vref_target == 1.225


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


def test_unknown_resistor_device_stops(tmp_path):
    limits, design = _copy(tmp_path, design=lambda text: text.replace('"rppd"', '"rhigh"'))
    with pytest.raises(SpecError, match="only rppd"):
        load_spec(limits, design)


def test_pdk_root_unset_stops(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(SpecError, match="PDK_ROOT"):
        load_spec(LIMITS, DESIGN)
