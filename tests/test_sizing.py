# ----------------------------------------------------------------------------
# test_sizing.py   sizing steps 0, 1, 2 and 5
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib

import pytest

from pocogap import kit, respin, sizing
from pocogap.spec import load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "brokaw.limits.toml"
DESIGN = ROOT / "designs" / "brokaw.toml"


def _size(spec, runs):
    return sizing.size(spec, runs, respin.spread_target(spec), respin.pair_tolerance(spec))


def _with(spec, **changes):
    core = {key: value for key, value in changes.items() if hasattr(spec.core, key)}
    resistor = {key: value for key, value in changes.items() if hasattr(spec.resistor, key)}
    return dataclasses.replace(spec, core=dataclasses.replace(spec.core, **core),
                               resistor=dataclasses.replace(spec.resistor, **resistor))


# ============================================================================
# Step 0
# ============================================================================

def test_text_examples_recompute():
    examples = sizing.check_examples()
    rounded = [(ratio, round(1e3 * value, 1)) for ratio, value, _ in examples]
    assert rounded == [(10, 59.9), (4, 36.0)]


@pytest.mark.parametrize("offset", [-0.4999e-3, 0.4999e-3])
def test_example_within_half_a_millivolt_passes(offset):
    computed = math.log(10) * 26e-3
    assert sizing.check_example(10, computed + offset) == pytest.approx(computed)


@pytest.mark.parametrize("offset", [-0.5001e-3, 0.5001e-3])
def test_example_just_past_half_a_millivolt_stops(offset):
    computed = math.log(4) * 26e-3
    with pytest.raises(sizing.SizingError, match="step 0: ln 4 x 26 mV"):
        sizing.check_example(4, computed + offset)


def test_example_tolerance_is_an_argument():
    # ln 10 x 26 mV lies 0.133 mV below the text's 60 mV
    sizing.check_examples(tolerance=0.134e-3)
    with pytest.raises(sizing.SizingError, match="ln 10"):
        sizing.check_examples(tolerance=0.132e-3)


# ============================================================================
# Step 1 and step 2
# ============================================================================

def test_dvbe_equation():
    assert sizing.dvbe_equation(1.0, 27.0, 8) == pytest.approx(0.0537846, rel=1e-5)
    assert sizing.dvbe_equation(1.018, 27.0, 8) == pytest.approx(0.0547527, rel=1e-5)


@dataclasses.dataclass(frozen=True)
class PlainRppd:
    sheet: float = 100.0
    width_offset: float = 0.0
    head: float = 0.0

    def head_ohms(self, width):
        return self.head / width

    def ohms(self, width, length):
        return self.sheet * length / (width + self.width_offset) + 2 * self.head / width


def test_unit_split_by_hand():
    # 1 kohm units of 100 ohm/sq and 10 um2: 1 um by 10 um exactly
    width, length, ohms = sizing.unit_split(PlainRppd(), 4000.0, 4, 10e-12, 1e-6)
    assert (width, length, ohms) == (1e-6, 10e-6, pytest.approx(1000.0))


def test_unit_split_widens_until_the_area_is_met():
    # Heads of 100 ohm um take 100 ohm at 1 um, so 1 um falls short of 10 um2
    width, length, _ = sizing.unit_split(PlainRppd(head=100e-6), 4000.0, 4, 10e-12, 1e-6)
    assert width == 2e-6
    assert width * length >= 10e-12


def test_unit_split_on_the_kit():
    rppd = kit.read_rppd(load_spec(LIMITS, DESIGN).kit_root)
    width, length, ohms = sizing.unit_split(rppd, 21901.0, 4, 100e-12, 0.1e-6)
    assert width == 2.2e-6
    assert length == pytest.approx(46.31e-6, abs=1e-12)
    assert round(length / 5e-9) * 5e-9 == pytest.approx(length, abs=1e-15)
    assert width * length >= 100e-12
    assert ohms == pytest.approx(21901.0 / 4, rel=1e-4)
    # one width step narrower misses the area
    narrow = 2.1e-6
    body = 21901.0 / 4 - 2 * rppd.head_ohms(narrow)
    narrow_length = body * (narrow + rppd.width_offset) / rppd.sheet
    assert narrow * narrow_length < 100e-12


@pytest.mark.parametrize("gain, units", [(8.0746, 16), (8.2499, 16), (7.75, 16), (7.7499, 15)])
def test_r2_units_round_half_up(gain, units):
    assert sizing.r2_count(gain, 4, 16) == units


def test_r2_units_just_past_their_maximum_stop():
    with pytest.raises(sizing.SizingError, match="needs 17 R2 units"):
        sizing.r2_count(8.25, 4, 16)


# ============================================================================
# Step 5
# ============================================================================

def test_hbt_term_by_hand():
    # n VT = 34.9 mV at 125 C, G = 7.9, k = 32, VB = 1.05 V gives 0.548%
    value = sizing.hbt_sigma(1.018, 0.1, 125.0, 7.9, 8, 32, 1.05)
    assert value == pytest.approx(0.0349 * 0.1 * math.sqrt(8.9**2 / 32 + 7.9**2 / 256) / 1.05,
                                  rel=2e-3)


def test_ratio_term_by_hand():
    unit = 0.0016
    ptat = 8.0 * 1.018 * 0.0343097 * math.log(8)
    expected = math.hypot(ptat * unit / 4, (ptat + 1.018 * 0.0343097) * unit / 2) / 1.05
    value = sizing.ratio_sigma(1.018, 125.0, 8, 8.0, unit, 4, 16, 1.05)
    assert value == pytest.approx(expected, rel=1e-4)


BUDGET = ((8, 0.0104, 0.0105), (16, 0.0077, 0.0077), (32, 0.0056, 0.0057), (64, 0.0041, 0.0042))


@pytest.mark.parametrize("order", [1, -1])
def test_smallest_passing_count_in_either_order(order):
    assert sizing.choose_count(BUDGET[::order], 0.006)[0] == 32
    assert sizing.choose_count(BUDGET[::order], 0.0077)[0] == 16


@pytest.mark.parametrize("order", [1, -1])
def test_target_just_below_a_candidate_moves_on(order):
    assert sizing.choose_count(BUDGET[::order], 0.0057)[0] == 32
    assert sizing.choose_count(BUDGET[::order], 0.0056999)[0] == 64


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_budget_takes_the_smallest_passing_count(order):
    budget = ((4, 0.009, 0.0059), (8, 0.0104, 0.0105), (32, 0.0056, 0.0057))
    assert sizing.choose_count(budget[::order], 0.006)[0] == 4


def test_no_passing_count_stops():
    with pytest.raises(sizing.CountError, match="best is k = 64 with 0.42%") as caught:
        sizing.choose_count(BUDGET, 0.004)
    assert caught.value.best == (64, 0.0042) and caught.value.target == 0.004


@pytest.mark.parametrize("order", [1, -1])
def test_least_count_moves_the_choice_up(order):
    assert sizing.choose_count(BUDGET[::order], 0.0077, least=17)[0] == 32
    assert sizing.choose_count(BUDGET[::order], 0.0077, least=16)[0] == 16


def test_least_count_past_every_candidate_stops():
    with pytest.raises(sizing.SizingError, match="no QA count of at least 65"):
        sizing.choose_count(BUDGET, 0.01, least=65)


# ============================================================================
# Report and equation file
# ============================================================================

HAND = sizing.Sizing(
    run="build/brokaw/runs", nf=1.018, temperature=27.0, dvbe=0.0547527,
    dvbe_plain=0.0537846, dvbe_simulated=0.0550358, plain_error=-0.0227339,
    branch_current=2.5e-6, vbe_slope=-0.00155516, gain=8.07457, vb=1.04301, r1=21900.5, r2=87602.0,
    unit_ohms=5475.13, unit_w=2.2e-6, unit_l=46.31e-6, r1_units=4, r2_units=16, qa_count=32,
    hot_temp=125.0, sigma_hbt=0.00563669, sigma_ratio=0.000530351, sigma_total=0.00566159,
    budget=((16, 0.00768164, 0.00769804), (32, 0.00563669, 0.00566159)),
    spread_target=0.007, least_count=1)


def test_report_names_the_run():
    report = sizing.sizing_report(HAND, 15.875)
    assert report.startswith("# Brokaw core sizing")
    assert "R2 of 15.8750 units at trim code 8" in report
    assert "R2 of 16 " not in report
    assert "at or below 0.7%, the band of the spread row" in report
    assert "`python3 -m pocogap size`" in report
    assert "build/brokaw/runs" in report
    assert "| 32 | 0.564 % | 0.566 % | yes |" in report
    assert "| kT/q ln 8 (plain form) | 53.785 mV |" in report
    assert "| Plain form against ngspice | -2.27 % |" in report


def test_equation_file(tmp_path):
    path = tmp_path / "brokaw" / "core_dvbe.inc"
    sizing.write_equation(HAND, path)
    lines = path.read_text().splitlines()
    assert lines[0].startswith("* core_dvbe.inc   generated by python3 -m pocogap size")
    assert lines[1] == ".param dvbe_equation=0.0547527"
    assert len(lines) == 2


# ============================================================================
# Whole sizing on the kit
# ============================================================================

def test_size_on_the_kit(sized, spec):
    assert sized.qa_count == 32
    assert sized.nf == 1.018
    assert sized.r1_units == 4 and sized.r2_units == 16
    assert 7.9 <= sized.gain <= 8.2
    assert sized.unit_w == 2.2e-6
    assert 45e-6 < sized.unit_l < 47e-6
    assert sized.r1 == pytest.approx(22e3, rel=0.02)
    assert sized.r2 == pytest.approx(4 * sized.r1, rel=1e-5)
    assert sized.dvbe == pytest.approx(0.0547527, rel=1e-5)
    assert abs(sized.dvbe - sized.dvbe_simulated) / sized.dvbe_simulated < 0.006
    assert -0.026 < sized.plain_error < -0.020
    assert -1.7e-3 < sized.vbe_slope < -1.4e-3
    assert 0.005 < sized.sigma_hbt < 0.006
    assert sized.sigma_total <= respin.spread_target(spec)
    assert sized.spread_target == pytest.approx(0.0070, abs=1e-6)
    assert [entry[0] for entry in sized.budget] == list(spec.core.qa_candidates)
    assert sized.hot_temp == 125.0 and sized.temperature == 27.0


def test_size_rounds_to_six_digits(sized):
    for field in dataclasses.fields(sized):
        value = getattr(sized, field.name)
        if isinstance(value, float):
            assert value == float(f"{value:.6g}"), field.name


def test_size_runs_each_deck_in_its_own_folder(sized):
    runs = pathlib.Path(sized.run)
    assert runs.is_absolute()
    assert (runs / "step1_pair" / "deck.sp").is_file()
    assert (runs / "step2_slope" / "slope.txt").is_file()


def test_size_repeats_exactly(sized, spec):
    again = _size(spec, pathlib.Path(sized.run))
    assert repr(again) == repr(sized)


def test_size_relative_run_folder(spec, tmp_path, monkeypatch):
    monkeypatch.setattr(sizing, "PROJECT", tmp_path)
    result = _size(spec, tmp_path / "build" / "brokaw" / "runs")
    assert result.run == "build/brokaw/runs"


def test_size_stops_on_a_tight_dvbe_tolerance(spec, tmp_path):
    with pytest.raises(sizing.PairError, match="step 1: NF kT/q ln 8.*misses ngspice"):
        sizing.size(spec, tmp_path / "runs", respin.spread_target(spec), 0.004)


def test_size_stops_when_r2_needs_too_many_units(spec, tmp_path):
    with pytest.raises(sizing.SizingError, match="needs 16 R2 units"):
        _size(_with(spec, r2_units_max=15), tmp_path / "runs")


def test_size_stops_when_no_count_meets_the_target(spec, tmp_path):
    with pytest.raises(sizing.CountError, match="step 5: no QA count"):
        sizing.size(spec, tmp_path / "runs", 0.004, respin.pair_tolerance(spec))


def test_size_stops_on_a_missing_kit(spec, tmp_path):
    missing = dataclasses.replace(spec, kit_root=spec.kit_root.parent / "nokit")
    with pytest.raises(kit.KitError, match="nokit"):
        _size(missing, tmp_path / "runs")
