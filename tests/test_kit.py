# ----------------------------------------------------------------------------
# test_kit.py   figures read from the kit models
# ----------------------------------------------------------------------------

import dataclasses
import math
import os
import pathlib
import shutil
import statistics

import pytest

from pocogap import kit, ngspice
from pocogap.spec import Corner

KIT_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CASES = pathlib.Path(__file__).resolve().parent / "cases"
FILES = ("cornerHBT.lib", "cornerRES.lib", "sg13g2_hbt_mod.lib", "sg13g2_hbt_mod_mismatch.lib",
         "resistors_mod.lib", "resistors_mod_mismatch.lib", "cornerMOShv.lib", "cornerCAP.lib",
         "sg13g2_moshv_mismatch.lib", "sg13g2_moshv_mod_mismatch.lib",
         "sg13g2_svaricaphv_mod_mismatch.lib")
PMOS = "sg13_hv_pmos"


def _copy_kit(tmp_path, edit=None, drop=None):
    root = tmp_path / "ihp-sg13g2"
    models = root / kit.MODELS
    models.mkdir(parents=True)
    for name in FILES:
        if name != drop:
            shutil.copy(KIT_ROOT / kit.MODELS / name, models / name)
    if edit:
        name, old, new, *count = edit
        # The kit's model files are not all UTF-8
        text = (models / name).read_text(encoding="latin-1")
        assert old in text
        (models / name).write_text(text.replace(old, new, *(count or [1])), encoding="latin-1")
    return root


def mos_pairs(tmp_path, device, width, length, pairs, current, vsg, seed=5):
    # Diode-connected devices fed with equal currents, and devices at one
    # common VSG, all drawn at once. A second operating point with 1% more
    # diode current and 1 mV more VSG gives gm/I of each device, because
    # alter keeps the sample and reset would draw a new one.
    supply, drain, step = 3.3, 1.5, 1e-3
    count = 2 * pairs
    lines = [f"* {device} pairs", f".lib {KIT_ROOT / kit.MODELS / 'cornerMOShv.lib'} mos_tt_mismatch",
             ngspice.LIMITS, f"VDD vdd 0 {supply}", "VCTL ctl 0 1", f"VG gate 0 {supply - vsg}"]
    for index in range(count):
        lines += [f"XD{index} g{index} g{index} vdd vdd {device} w={width:g} l={length:g}",
                  f"GD{index} g{index} 0 ctl 0 {current:g}",
                  f"XF{index} f{index} gate vdd vdd {device} w={width:g} l={length:g}",
                  f"VF{index} f{index} 0 {drain}"]
    report = [f"print {name}" for index in range(count) for name in (f"v(g{index})", f"i(vf{index})")]
    lines += [".control", f"setseed {seed}", "mc_source", "op", *report,
              "alter vctl dc=1.01", f"alter vg dc={supply - vsg - step}", "op", *report,
              ".endc", ".end", ""]
    result = ngspice.run("\n".join(lines), tmp_path / f"{device}_pairs", KIT_ROOT)
    sources, fixed, diode_gm, fixed_gm = [], [], [], []
    for index in range(count):
        gate = result.series[f"v(g{index})"]
        drain_current = result.series[f"i(vf{index})"]
        assert len(gate) == 2 and len(drain_current) == 2
        sources.append(supply - gate[0])
        fixed.append(abs(drain_current[0]))
        diode_gm.append(math.log(1.01) / (gate[0] - gate[1]))
        fixed_gm.append(math.log(drain_current[1] / drain_current[0]) / step)
    return {
        "vsg_difference": [sources[2 * index] - sources[2 * index + 1] for index in range(pairs)],
        "current_error": [math.log(fixed[2 * index] / fixed[2 * index + 1]) for index in range(pairs)],
        "diode_gm_over_id": statistics.mean(diode_gm),
        "fixed_gm_over_id": statistics.mean(fixed_gm),
        "fixed_current": statistics.mean(fixed),
    }


# ============================================================================
# Figures of the installed kit
# ============================================================================

def test_npn13g2_emission_and_area_mismatch():
    hbt = kit.read_hbt(KIT_ROOT)
    assert hbt.nf == 1.018
    assert hbt.area_sigma == pytest.approx(0.1)
    assert hbt.library.name == "sg13g2_hbt_mod.lib"
    assert hbt.mismatch.name == "sg13g2_hbt_mod_mismatch.lib"


def test_rppd_sheet_head_and_mismatch():
    rppd = kit.read_rppd(KIT_ROOT)
    assert rppd.sheet == 260.0
    assert rppd.head == pytest.approx(35e-6)
    assert rppd.width_offset == pytest.approx(12e-9)
    assert rppd.subckt_offset == pytest.approx(6e-9)
    assert (rppd.smm_rsh, rppd.smm_w, rppd.smm_l) == (1.5, 0.01, 0.01)
    assert rppd.mismatch_count == 1.0


def test_rppd_unit_sigma_by_hand():
    rppd = kit.read_rppd(KIT_ROOT)
    width, length = 2.2e-6, 46.31e-6
    drawn_w, drawn_l, model_w = 2.206, 46.31, 2.212
    sheet = 0.015 / math.sqrt(drawn_w * drawn_l)
    narrow = 0.01 / math.sqrt(drawn_l) / model_w
    short = 0.01 / math.sqrt(drawn_w) / drawn_l
    body = 260 * drawn_l / model_w
    total = body + 2 * 35e-6 / width
    expected = body / total * math.sqrt(sheet**2 + narrow**2 + short**2)
    assert rppd.sigma(width, length) == pytest.approx(expected, rel=1e-9)
    assert 0.0015 < expected < 0.0018


def test_rppd_ohms_match_ngspice(spec, tmp_path):
    rppd = kit.read_rppd(KIT_ROOT)
    sizes = ((2.2e-6, 46.31e-6), (1e-6, 10e-6), (4.4e-6, 100e-6))
    lines = ["* rppd units at 1 mV", *kit.header_lines(KIT_ROOT, spec.typical), ngspice.LIMITS]
    for index, (width, length) in enumerate(sizes):
        lines += [f"XR{index} n{index} 0 0 rppd w={width:g} l={length:g} b=0",
                  f"V{index} n{index} 0 1e-3"]
    lines += [".control", "op"]
    lines += [f"let r{index} = -1e-3/i(v{index})" for index in range(len(sizes))]
    lines += ["print " + " ".join(f"r{index}" for index in range(len(sizes))), ".endc", ".end", ""]
    result = ngspice.run("\n".join(lines), tmp_path / "ohms", KIT_ROOT,
                         expect=[f"r{index}" for index in range(len(sizes))])
    for index, (width, length) in enumerate(sizes):
        assert rppd.ohms(width, length) == pytest.approx(result.value(f"r{index}"), rel=1e-5)


def test_rppd_unit_sigma_against_monte_carlo(spec, tmp_path):
    # 200 units of one sample, all drawn independently
    rppd = kit.read_rppd(KIT_ROOT)
    width, length, count = 2.2e-6, 46.31e-6, 200
    lines = ["* rppd local mismatch", *kit.header_lines(KIT_ROOT, spec.typical, mismatch=True),
             ngspice.LIMITS]
    for index in range(count):
        lines += [f"XR{index} n{index} 0 0 rppd w={width:g} l={length:g} b=0",
                  f"V{index} n{index} 0 1e-3"]
    lines += [".control", "setseed 3", "mc_source", "op"]
    lines += [f"let r{index} = -1e-3/i(v{index})" for index in range(count)]
    lines += [f"print r{index}" for index in range(count)]
    lines += [".endc", ".end", ""]
    result = ngspice.run("\n".join(lines), tmp_path / "mismatch", KIT_ROOT)
    ohms = [result.value(f"r{index}") for index in range(count)]
    measured = statistics.stdev(ohms) / statistics.mean(ohms)
    assert measured == pytest.approx(rppd.sigma(width, length), rel=0.25)


def test_hv_mos_mismatch():
    pmos = kit.read_mos(KIT_ROOT, PMOS)
    assert pmos.a_vt == pytest.approx(4.5e-9)
    assert pmos.a_beta == pytest.approx(4e-9)
    assert (pmos.sigma_w, pmos.sigma_l) == pytest.approx((3e-9, 3e-9))
    assert pmos.library.name == "sg13g2_moshv_mod_mismatch.lib"
    nmos = kit.read_mos(KIT_ROOT, "sg13_hv_nmos")
    assert (nmos.a_vt, nmos.a_beta) == pytest.approx((7e-9, 5e-9))


def test_hv_pmos_threshold_against_monte_carlo(tmp_path):
    # VSG difference of 100 pairs of diodes at about 0.2 V of overdrive, where
    # the current-factor part is a few percent of the total.
    pmos = kit.read_mos(KIT_ROOT, PMOS)
    width = length = 2e-6
    found = mos_pairs(tmp_path, PMOS, width, length, pairs=100, current=1e-6, vsg=1.3)
    differences = found["vsg_difference"]
    assert len(set(differences)) == len(differences)

    sigma_vt = pmos.a_vt / math.sqrt(width * length)
    sigma_beta = math.sqrt(pmos.a_beta**2 / (width * length) + (pmos.sigma_w / width)**2
                           + (pmos.sigma_l / length)**2)
    via_beta = sigma_beta / found["diode_gm_over_id"]
    assert via_beta < 0.3 * sigma_vt
    expected = math.sqrt(2.0) * math.hypot(sigma_vt, via_beta)
    assert statistics.stdev(differences) == pytest.approx(expected, rel=0.25)


# ============================================================================
# Missing or garbled kit
# ============================================================================

def test_missing_kit_named():
    root = KIT_ROOT.parent / "nokit"
    with pytest.raises(kit.KitError, match="kit 'nokit' is not installed"):
        kit.read_hbt(root)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.read_rppd(root)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.spiceinit(root)
    with pytest.raises(kit.KitError, match="kit 'nokit' is not installed"):
        kit.read_mos(root, PMOS)


def test_copy_reads_like_the_kit(tmp_path):
    root = _copy_kit(tmp_path)
    assert kit.read_hbt(root).nf == 1.018
    assert kit.read_rppd(root).sheet == 260.0
    assert kit.read_mos(root, PMOS).a_vt == pytest.approx(4.5e-9)


@pytest.mark.parametrize("drop", ["cornerHBT.lib", "sg13g2_hbt_mod_mismatch.lib"])
def test_missing_hbt_file(tmp_path, drop):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.read_hbt(_copy_kit(tmp_path, drop=drop))


@pytest.mark.parametrize("drop", ["cornerRES.lib", "resistors_mod.lib",
                                  "resistors_mod_mismatch.lib"])
def test_missing_rppd_file(tmp_path, drop):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.read_rppd(_copy_kit(tmp_path, drop=drop))


@pytest.mark.parametrize("edit, message", [
    (("sg13g2_hbt_mod.lib", "+ nf = 1.018", "+ nf = one"), "is not a number"),
    (("sg13g2_hbt_mod.lib", "+ nf = 1.018", "+ nx = 1.018"), "has no nf"),
    (("sg13g2_hbt_mod_mismatch.lib", "agauss(1, 0.1,", "agauss(1 0.1"), "three arguments"),
    (("sg13g2_hbt_mod_mismatch.lib", "agauss(1, 0.1,", "agauss(1, 0..1,"), "cannot parse"),
    (("cornerHBT.lib", ".LIB hbt_typ_mismatch", ".LIB hbt_other"), "no .lib hbt_typ_mismatch"),
    (("sg13g2_hbt_mod.lib", ".subckt npn13G2 c b e bn", ".subckt npn13G2x c b e bn"),
     "no .subckt npn13G2"),
])
def test_garbled_hbt_parameter(tmp_path, edit, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_hbt(_copy_kit(tmp_path, edit=edit))


@pytest.mark.parametrize("edit, message", [
    (("cornerRES.lib", ".param rsh_rppd  = 260.0", ".param rsh_rppd  = 260.0.0"), "cannot parse"),
    (("resistors_mod_mismatch.lib", "+smm_rsh=1.5 ;", "+smm_rsh=1.5x ;"), "is not a number"),
    (("resistors_mod_mismatch.lib", "+smm_rsh=1.5 ;", "+smm_rs=1.5 ;"), "has no smm_rsh"),
    (("resistors_mod.lib", "+weff=w+0.006e-6\n+leff", "+weff=w*1.01\n+leff"), "not of the form"),
    (("resistors_mod.lib", ".model res_rppd r3_cmc", ".model res_other r3_cmc"),
     "no .model res_rppd"),
])
def test_garbled_rppd_parameter(tmp_path, edit, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_rppd(_copy_kit(tmp_path, edit=edit))


# ============================================================================
# Corner libraries
# ============================================================================

def _corner(process="tt", res="typ", cap="typ", hbt="typ"):
    return Corner(name="probe", process=process, res=res, cap=cap, hbt=hbt, vdd=3.3, temp=27.0)


def test_corner_values_of_the_kit():
    libraries = kit.corner_libraries(KIT_ROOT)
    assert [(library.field, library.path.name) for library in libraries] == [
        ("process", "cornerMOShv.lib"), ("res", "cornerRES.lib"),
        ("cap", "cornerCAP.lib"), ("hbt", "cornerHBT.lib")]
    assert [library.values for library in libraries] == [
        ("tt", "ss", "ff", "sf", "fs"), ("typ", "bcs", "wcs"),
        ("typ", "bcs", "wcs"), ("typ", "bcs", "wcs")]
    assert "mos_tt_stat" in libraries[0].sections


def test_case_library_values():
    path = CASES / "corner_library.lib"
    sections = kit.section_names(path)
    assert sections == ("x_typ", "x_typ_mismatch", "x_typ_stat", "x_fast", "x_slow",
                        "x_slow_mismatch", "y_typ", "y_typ_mismatch")
    library = kit.CornerLibrary("cap", path, "x", sections)
    assert library.values == ("typ", "slow")
    assert library.section("slow", mismatch=True) == "x_slow_mismatch"
    with pytest.raises(kit.KitError, match="no .lib x_fast_mismatch"):
        library.section("fast")
    with pytest.raises(kit.KitError, match="no .lib x_deep$"):
        library.section("deep")


@pytest.mark.parametrize("mismatch, suffix", [(False, ""), (True, "_mismatch")])
def test_header_lines_of_a_corner(mismatch, suffix):
    folder = KIT_ROOT / kit.MODELS
    lines = kit.header_lines(KIT_ROOT, _corner("sf", "wcs", "bcs", "typ"), mismatch)
    assert lines == [f".lib {folder / 'cornerMOShv.lib'} mos_sf{suffix}",
                     f".lib {folder / 'cornerRES.lib'} res_wcs{suffix}",
                     f".lib {folder / 'cornerCAP.lib'} cap_bcs{suffix}",
                     f".lib {folder / 'cornerHBT.lib'} hbt_typ{suffix}"]


@pytest.mark.parametrize("field, values", [("process", "tt, ss, ff, sf, fs"),
                                           ("res", "typ, bcs, wcs"), ("cap", "typ, bcs, wcs"),
                                           ("hbt", "typ, bcs, wcs")])
def test_nokit_section_named(field, values):
    corner = dataclasses.replace(_corner(), **{field: "nokit"})
    with pytest.raises(kit.KitError) as caught:
        kit.header_lines(KIT_ROOT, corner)
    assert str(caught.value) == (f"corner 'probe': {field} 'nokit' is not a corner of the kit; "
                                 f"write one of {values}")


def test_header_runs_in_ngspice(tmp_path):
    # One npn13G2 and one rppd at a corner far from typical, with mismatch
    corner = _corner("fs", "wcs", "bcs", "wcs")
    lines = ["* header at fs", *kit.header_lines(KIT_ROOT, corner, mismatch=True),
             ngspice.LIMITS, "XQ1 C B 0 0 npn13G2 Nx=1", "VC C 0 1", "IB 0 B 10n",
             "XR1 A 0 0 rppd w=1u l=10u b=0", "VA A 0 1e-3",
             ".control", "op", "let vbe = v(b)", "print vbe", ".endc", ".end", ""]
    result = ngspice.run("\n".join(lines), tmp_path / "fs", KIT_ROOT, expect=("vbe",))
    assert 0.5 < result.value("vbe") < 1.0


def test_section_without_twin_is_no_value(tmp_path):
    root = _copy_kit(tmp_path, edit=("cornerHBT.lib", ".LIB hbt_bcs_mismatch", ".LIB hbt_bcs_x"))
    assert kit.corner_library(root, "hbt").values == ("typ", "wcs")
    with pytest.raises(kit.KitError, match="hbt 'bcs' is not a corner of the kit; "
                                           "write one of typ, wcs$"):
        kit.corner_sections(root, _corner(hbt="bcs"))


def test_corner_library_without_values(tmp_path):
    root = _copy_kit(tmp_path)
    (root / kit.MODELS / "cornerCAP.lib").write_text("* no sections\n")
    with pytest.raises(kit.KitError, match="cornerCAP.lib: no cap_ section has a mismatch twin"):
        kit.corner_libraries(root)


@pytest.mark.parametrize("drop", ["cornerMOShv.lib", "cornerCAP.lib"])
def test_missing_corner_library(tmp_path, drop):
    with pytest.raises(kit.KitError, match=f"{drop}: cannot read"):
        kit.header_lines(_copy_kit(tmp_path, drop=drop), _corner())


def test_corner_of_a_missing_kit():
    with pytest.raises(kit.KitError, match="kit 'nokit' is not installed"):
        kit.corner_libraries(KIT_ROOT.parent / "nokit")
    with pytest.raises(kit.KitError, match="no corner library serves the field 'vdd'"):
        kit.corner_library(KIT_ROOT, "vdd")
@pytest.mark.parametrize("drop", ["cornerMOShv.lib", "sg13g2_moshv_mismatch.lib",
                                  "sg13g2_moshv_mod_mismatch.lib"])
def test_missing_mos_file(tmp_path, drop):
    with pytest.raises(kit.KitError, match="cannot read"):
        kit.read_mos(_copy_kit(tmp_path, drop=drop), PMOS)


DELVTO = "delvto='agauss(0, sg13g2_hv_pmos_delvto_mm/sqrt(m*l*w*1e12)"


@pytest.mark.parametrize("edit, message", [
    (("sg13g2_moshv_mismatch.lib", "pmos_delvto_mm  = 0.0045", "pmos_delvto_mm  = 0.0045.1"),
     "cannot parse"),
    (("sg13g2_moshv_mismatch.lib", "pmos_delvto_mm  = 0.0045", "pmos_delvt_mm  = 0.0045"),
     "unknown parameter"),
    (("sg13g2_moshv_mismatch.lib", "pmos_delvto_mm  = 0.0045", "pmos_delvto_mm  = 0"),
     "out of range"),
    (("sg13g2_moshv_mod_mismatch.lib", DELVTO, DELVTO.replace("0, ", "0, 2*")),
     "draw delvto differently"),
    (("sg13g2_moshv_mod_mismatch.lib", DELVTO, DELVTO.replace("delvto", "delvtx")),
     "has no delvto"),
    (("sg13g2_moshv_mod_mismatch.lib", DELVTO, DELVTO.replace("agauss", "gauss"), -1),
     "is not a agauss"),
    (("sg13g2_moshv_mod_mismatch.lib", DELVTO, DELVTO.replace("(0, ", "(0.1, "), -1),
     "not centred on 0"),
    (("sg13g2_moshv_mod_mismatch.lib", "sqrt(m*l*w*1e12)", "(m*l*w*1e12)", -1),
     "not of the form"),
    (("sg13g2_moshv_mod_mismatch.lib", "l=0.28u ng=1 m=1 mm_ok=1", "l=0.28u ng=1 m=1 mm_ok=0"),
     "switched off"),
    (("cornerMOShv.lib", ".LIB mos_tt_mismatch", ".LIB mos_tt_other"),
     "no .lib mos_tt_mismatch"),
    (("sg13g2_moshv_mod_mismatch.lib", ".subckt sg13_hv_pmos d g s b", ".subckt sg13_hv_pmosx d g s b"),
     "0 included files define sg13_hv_pmos"),
])
def test_garbled_mos_parameter(tmp_path, edit, message):
    with pytest.raises(kit.KitError, match=message):
        kit.read_mos(_copy_kit(tmp_path, edit=edit), PMOS)
