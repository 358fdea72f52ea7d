# ----------------------------------------------------------------------------
# test_mismatch_mc.py   analytic VB spread against a Monte Carlo
# ----------------------------------------------------------------------------

import math
import statistics

import pytest

from pocogap import kit, sizing

from test_proof import generated_netlist


# k = 4 keeps the run short; the resistor units stay those of the sizing
COUNT = 4
SAMPLES = 40
SEED = 1
TEMPERATURES = (27.0, 125.0)


@pytest.fixture(scope="module")
def samples(spec, sized, tmp_path_factory):
    netlist = generated_netlist(spec, sized, COUNT)
    folder = tmp_path_factory.mktemp("mc") / "pair"
    return sizing.run_pair(spec.kit_root, spec.typical, netlist, folder,
                           spec.core.branch_current, TEMPERATURES, mismatch=True,
                           samples=SAMPLES, seed=SEED)


def _analytic(spec, sized, temp, vb):
    hbt = kit.read_hbt(spec.kit_root)
    rppd = kit.read_rppd(spec.kit_root)
    ratio = spec.core.emitter_ratio
    gain = 2.0 * sized.r2_units / sized.r1_units
    term_hbt = sizing.hbt_sigma(hbt.nf, hbt.area_sigma, temp, gain, ratio, COUNT, vb)
    term_ratio = sizing.ratio_sigma(hbt.nf, temp, ratio, gain,
                                    rppd.sigma(sized.unit_w, sized.unit_l),
                                    sized.r1_units, sized.r2_units, vb)
    return math.hypot(term_hbt, term_ratio)


def test_every_sample_ran_at_both_temperatures(samples):
    assert len(samples) == SAMPLES * len(TEMPERATURES)
    for temp in TEMPERATURES:
        values = [point["vb"] for point in samples if point["temp"] == temp]
        assert len(values) == SAMPLES
        assert len(set(values)) == SAMPLES


@pytest.mark.parametrize("temp", TEMPERATURES)
def test_analytic_sigma_within_25_percent(spec, sized, samples, temp):
    values = [point["vb"] for point in samples if point["temp"] == temp]
    mean = statistics.mean(values)
    measured = statistics.stdev(values) / mean
    assert measured == pytest.approx(_analytic(spec, sized, temp, mean), rel=0.25)


def test_seed_repeats(spec, sized, samples, tmp_path):
    netlist = generated_netlist(spec, sized, COUNT)
    again = sizing.run_pair(spec.kit_root, spec.typical, netlist, tmp_path / "again",
                            spec.core.branch_current, TEMPERATURES[:1], mismatch=True,
                            samples=3, seed=SEED)
    first = [point["vb"] for point in samples if point["temp"] == TEMPERATURES[0]][:3]
    assert [point["vb"] for point in again] == pytest.approx(first, rel=1e-6)
