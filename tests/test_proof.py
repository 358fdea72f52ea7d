# ----------------------------------------------------------------------------
# test_proof.py   delta-VBE equation against ngspice on the generated pair
# ----------------------------------------------------------------------------

import dataclasses
import pathlib

import pytest

from pocogap import kit, ngspice, sizing
from pocogap.design import describe
from pocogap.netlist import write_netlist

ROOT = pathlib.Path(__file__).resolve().parent.parent
BENCH = ROOT / "benches" / "core_dvbe.sp"


def generated_netlist(spec, sized, count=None):
    # The netlist this build writes, at the sized k or another count
    if count is not None:
        sized = dataclasses.replace(sized, qa_count=count)
    return write_netlist(describe(spec, sized))


@pytest.fixture(scope="module")
def netlist(spec, sized):
    return generated_netlist(spec, sized)


@pytest.fixture(scope="module")
def simulated(spec, sized, netlist, tmp_path_factory):
    folder = tmp_path_factory.mktemp("proof") / "pair"
    points = sizing.run_pair(spec.kit_root, spec.typical, netlist, folder,
                             spec.core.branch_current)
    return points[0]["dvbe"]


# ============================================================================
# Equation against the generated pair
# ============================================================================

def test_generated_pair_holds_the_sized_devices(spec, sized, netlist):
    lines = netlist.splitlines()
    assert sum(line.startswith("XQA") for line in lines) == sized.qa_count
    assert sum(line.startswith("XQB") for line in lines) == spec.core.emitter_ratio * sized.qa_count
    assert sum(line.startswith("XR1_") for line in lines) == sized.r1_units
    assert sum(line.startswith("XR2_") for line in lines) == sized.r2_units


def test_r2_low_end_is_tied_to_vss_in_every_pair_deck(spec, netlist):
    assert ".subckt brokaw_core CA CB B EA EB ER VSS" in netlist.splitlines()
    assert "xdut CA CB B EA EB VSS VSS brokaw_core" in BENCH.read_text().splitlines()
    deck = sizing.pair_deck(kit.header_lines(spec.kit_root, spec.typical), netlist, (27.0,))
    assert "xdut CA CB B EA EB VSS VSS brokaw_core" in deck.splitlines()


def test_nf_equation_within_two_percent(spec, sized, simulated):
    assert abs(sized.dvbe - simulated) / simulated <= spec.dvbe_error_max / 100
    assert simulated == pytest.approx(sized.dvbe_simulated, rel=1e-4)


@pytest.mark.xfail(strict=True, reason="known miss: plain kT/q ln 8 lies about 2.3% below "
                                       "ngspice, because npn13G2 has NF = 1.018")
def test_plain_form_within_two_percent(spec, sized, simulated):
    assert abs(sized.dvbe_plain - simulated) / simulated <= spec.dvbe_error_max / 100


# ============================================================================
# core_dvbe bench
# ============================================================================

def _bench(spec, netlist, folder, equation, edit=None):
    # The deck as signoff runs it: models, the equation value that the
    # configuration includes ([spice] include) and the cell added
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "core_dvbe.inc"
    include.write_text(f".param dvbe_equation={equation:.6g}\n")
    lines = BENCH.read_text().splitlines()
    body = "\n".join(lines[1:])
    if edit:
        assert edit[0] in body
        body = body.replace(*edit)
    deck = "\n".join([lines[0], *kit.header_lines(spec.kit_root, spec.typical),
                      f".include {include}", netlist, body, ""])
    return ngspice.run(deck, folder / "run", spec.kit_root, expect=("error_pct", "imbalance_pct"))


def test_bench_reads_the_sized_equation(spec, sized, netlist, simulated, tmp_path):
    result = _bench(spec, netlist, tmp_path, sized.dvbe)
    assert result.value("imbalance_pct") < 0.1
    expected = 100 * abs(simulated - sized.dvbe) / sized.dvbe
    assert result.value("error_pct") == pytest.approx(expected, abs=0.02)
    assert result.value("error_pct") < 2.0


def test_bench_fails_the_plain_form(spec, sized, netlist, tmp_path):
    result = _bench(spec, netlist, tmp_path, sized.dvbe_plain)
    assert result.value("error_pct") > 2.0


def test_bench_fails_an_unbalanced_loop(spec, sized, netlist, tmp_path):
    result = _bench(spec, netlist, tmp_path, sized.dvbe, edit=("tanh(max(-20, min(20, 2e3*",
                                                               "tanh(max(-20, min(20, 2e-3*"))
    assert result.value("imbalance_pct") > 0.1
    assert result.value("error_pct") == 100.0
