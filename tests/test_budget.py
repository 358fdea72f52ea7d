# ----------------------------------------------------------------------------
# test_budget.py   analytic VREF spread of the complete reference
# ----------------------------------------------------------------------------

import dataclasses
import math
import statistics

import pytest

from pocogap import budget, kit, ngspice, sizing

from test_kit import KIT_ROOT, PMOS, mos_pairs
from test_proof import generated_netlist

# Figures near the plan's reference at k = 32, 170 um2 mirror devices at 0.6 V
INPUTS = budget.Inputs(
    nf=1.018, area_sigma=0.1, gain=8.0, ratio=8, qa_count=32, vb=1.04,
    unit_sigma=0.0016, r1_units=4, r2_units=16, ra_units=8, rb_units=47,
    a_vt=4.5e-9, a_beta=4e-9, sigma_w=3e-9, sigma_l=3e-9,
    mirror_w=13e-6, mirror_l=13e-6, gm_over_id=2 / 0.6)

# n kT/q at 125 C, with k/q = 8.617333262e-5 V/K
N_VT_HOT = 1.018 * 8.617333262e-5 * 398.15


# ============================================================================
# Each term against a hand calculation
# ============================================================================

def test_hbt_term_against_hand_calculation():
    # n VT 0.1 sqrt((1 + G)^2/k + G^2/(N k)) / VB
    expected = N_VT_HOT * 0.1 * math.sqrt(81 / 32 + 64 / 256) / 1.04
    assert budget.spread(INPUTS, 125.0).hbt == pytest.approx(expected, rel=1e-6)
    assert expected == pytest.approx(0.0056, abs=0.0001)


def test_ratio_term_against_hand_calculation():
    # R2 moves the PTAT part, R1 the PTAT part and VBE(QA) through the current
    ptat = 8 * N_VT_HOT * math.log(8)
    via_r2 = ptat * 0.0016 / math.sqrt(16)
    via_r1 = (ptat + N_VT_HOT) * 0.0016 / math.sqrt(4)
    expected = math.sqrt(via_r1**2 + via_r2**2) / 1.04
    assert budget.spread(INPUTS, 125.0).ratio == pytest.approx(expected, rel=1e-6)


def test_mirror_term_against_hand_calculation():
    # e = sqrt(2) sqrt((sigma_VT gm/I)^2 + sigma_beta^2), then n VT e (1.48 + 2.04 G) / VB
    sigma_vt = 4.5e-3 / 13                       # V, 4.5 mV um over 13 um
    sigma_beta = math.sqrt((4e-3 / 13)**2 + 2 * (3e-9 / 13e-6)**2)
    error = math.sqrt(2) * math.sqrt((sigma_vt * 2 / 0.6)**2 + sigma_beta**2)
    assert error == pytest.approx(0.00175, abs=0.00001)
    expected = N_VT_HOT * error * (1.48 + 2.04 * 8) / 1.04
    assert budget.spread(INPUTS, 125.0).mirror == pytest.approx(expected, rel=1e-3)


def test_mirror_gain_is_the_plain_factor_at_n_8():
    assert budget.mirror_gain(8, 0.0) == pytest.approx(1.48, abs=0.005)
    assert budget.mirror_gain(8, 1.0) - budget.mirror_gain(8, 0.0) == pytest.approx(2.04, abs=0.005)


def test_divider_term_against_hand_calculation():
    # Ra/Rb of 8 and 47 units, VREF = VB (1 + Ra/Rb) moves by Ra/(Ra + Rb)
    ratio_error = 0.0016 * math.sqrt(1 / 8 + 1 / 47)
    expected = ratio_error * 8 / 55
    assert budget.spread(INPUTS, 125.0).divider == pytest.approx(expected, rel=1e-6)


def test_divider_sense_against_a_perturbed_ratio():
    # A small step of Ra alone, through VREF = VB (1 + Ra/Rb)
    def vref(ra, rb):
        return 1.04 * (1 + ra / rb)

    step = 1e-6
    sensitivity = (vref(8 * (1 + step), 47) / vref(8, 47) - 1) / step
    unit = 0.0016
    expected = sensitivity * unit * math.sqrt(1 / 8 + 1 / 47)
    assert budget.divider_sigma(unit, 8, 47) == pytest.approx(expected, rel=1e-4)
    assert budget.divider_sigma(unit, 47, 8) == pytest.approx(expected * 47 / 8, rel=1e-4)


def test_total_is_the_sum_in_quadrature():
    found = budget.spread(INPUTS, 125.0)
    expected = math.sqrt(found.hbt**2 + found.ratio**2 + found.mirror**2 + found.divider**2)
    assert found.total == pytest.approx(expected, rel=1e-12)
    assert found.temperature == 125.0


def test_terms_scale_with_the_temperature():
    cold, hot = budget.spread(INPUTS, -40.0), budget.spread(INPUTS, 125.0)
    assert hot.hbt / cold.hbt == pytest.approx(398.15 / 233.15, rel=1e-9)
    assert hot.mirror / cold.mirror == pytest.approx(398.15 / 233.15, rel=1e-9)
    assert hot.divider == cold.divider


# ============================================================================
# Zero terms and refused inputs
# ============================================================================

@pytest.mark.parametrize("zeros, dropped", [
    ({"area_sigma": 0.0}, ("hbt",)),
    ({"a_vt": 0.0, "a_beta": 0.0, "sigma_w": 0.0, "sigma_l": 0.0}, ("mirror",)),
    ({"unit_sigma": 0.0}, ("ratio", "divider")),
])
def test_zero_term_leaves_the_others(zeros, dropped):
    whole = budget.spread(INPUTS, 125.0)
    part = budget.spread(dataclasses.replace(INPUTS, **zeros), 125.0)
    kept = [name for name in ("hbt", "ratio", "mirror", "divider") if name not in dropped]
    for name in dropped:
        assert getattr(part, name) == 0.0
    assert part.total == pytest.approx(math.sqrt(sum(getattr(whole, name)**2 for name in kept)),
                                       rel=1e-12)


POSITIVE = [field.name for field in dataclasses.fields(budget.Inputs)
            if field.name not in budget.MAY_BE_ZERO]


@pytest.mark.parametrize("name", POSITIVE)
def test_zero_input_refused(name):
    with pytest.raises(budget.BudgetError, match=name):
        budget.spread(dataclasses.replace(INPUTS, **{name: 0}), 125.0)


@pytest.mark.parametrize("name", [field.name for field in dataclasses.fields(budget.Inputs)])
def test_negative_input_refused(name):
    with pytest.raises(budget.BudgetError, match=name):
        budget.spread(dataclasses.replace(INPUTS, **{name: -1e-9}), 125.0)


@pytest.mark.parametrize("value", ["1.04", None, math.nan, math.inf, True])
def test_garbled_input_refused(value):
    with pytest.raises(budget.BudgetError, match="vb"):
        budget.spread(dataclasses.replace(INPUTS, vb=value), 125.0)


@pytest.mark.parametrize("ratio", [1, 0.5])
def test_emitter_ratio_of_one_or_less_refused(ratio):
    with pytest.raises(budget.BudgetError, match="ratio"):
        budget.spread(dataclasses.replace(INPUTS, ratio=ratio), 125.0)


@pytest.mark.parametrize("temperature", [-273.15, -274.0, math.nan, "27"])
def test_temperature_at_absolute_zero_refused(temperature):
    with pytest.raises(budget.BudgetError, match="temperature"):
        budget.spread(INPUTS, temperature)


def test_just_above_absolute_zero_accepted():
    assert budget.spread(INPUTS, -273.0).total > 0


@pytest.mark.parametrize("overdrive", [0.0, -0.6])
def test_overdrive_must_be_positive(overdrive):
    with pytest.raises(budget.BudgetError, match="overdrive"):
        budget.strong_inversion_gm(overdrive)


def test_strong_inversion_gm():
    assert budget.strong_inversion_gm(0.5) == 4.0


# ============================================================================
# Mirror term against simulation
# ============================================================================

@pytest.mark.parametrize("width, length", [(2e-6, 2e-6), (8e-6, 4e-6)])
def test_mirror_error_against_monte_carlo(tmp_path, width, length):
    # Current ratio of 100 pairs at one VSG near 0.6 V of overdrive, with
    # gm/I read from the same devices.
    pmos = kit.read_mos(KIT_ROOT, PMOS)
    found = mos_pairs(tmp_path, PMOS, width, length, pairs=100, current=1e-6, vsg=1.3)
    expected = budget.mirror_error(pmos.a_vt, pmos.a_beta, pmos.sigma_w, pmos.sigma_l,
                                   width, length, found["fixed_gm_over_id"])
    assert statistics.stdev(found["current_error"]) == pytest.approx(expected, rel=0.25)


def _ratio_deck(header, cell, errors):
    # The balanced pair with the loop set to IB = (1 + e) IA
    lines = ["* mirror   brokaw_core pair with a collector current ratio",
             *header,
             ngspice.LIMITS, ".param share=1", "",
             cell.rstrip("\n"), "",
             f"xdut {sizing.PAIR_NETS} {sizing.CORE_CELL}",
             "VSS VSS 0 0", "VCA CA B 0.2", "VCB CB B 0.2",
             "BLOOP B 0 V = 1.05 - 0.25*tanh(max(-20, min(20, 2e4*(i(VCB) - share*i(VCA))"
             "/(abs(i(VCA)) + abs(i(VCB)) + 1e-9))))",
             "", ".control"]
    for index, error in enumerate(errors):
        if index:
            lines += [f"alterparam share={1 + error:.6g}", "reset"]
        lines += ["op", "let vb = v(b)", "let ia = -i(vca)", "let ib = -i(vcb)",
                  "print vb ia ib"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def test_mirror_gain_against_the_sized_pair(spec, sized, tmp_path):
    # VB of the sized brokaw_core with its collector currents set 1% apart
    # either way, against n VT (1 + 1/ln N + G (1 + ln N / 2)) at 27 C.
    errors = (0.0, -0.01, 0.01)
    deck = _ratio_deck(kit.header_lines(spec.kit_root, spec.typical), generated_netlist(spec, sized), errors)
    result = ngspice.run(deck, tmp_path / "mirror", spec.kit_root, expect=("vb", "ia", "ib"))
    vb, ia, ib = (result.series[name] for name in ("vb", "ia", "ib"))
    assert len(vb) == len(errors)
    for index, error in enumerate(errors):
        assert ib[index] / ia[index] == pytest.approx(1 + error, abs=1e-4)

    low, high = 1, 2
    slope = (vb[high] - vb[low]) / math.log((ib[high] / ia[high]) / (ib[low] / ia[low]))
    gain = 2.0 * sized.r2_units / sized.r1_units
    hand = -sized.nf * 8.617333262e-5 * 300.15 * budget.mirror_gain(spec.core.emitter_ratio, gain)
    assert slope == pytest.approx(hand, rel=0.10)
