# ----------------------------------------------------------------------------
# test_mirror_mc.py   load mirror term against a MOS-only Monte Carlo
# ----------------------------------------------------------------------------

import json
import pathlib
import statistics
from concurrent.futures import ThreadPoolExecutor

import pytest

from pocogap import budget, design, kit, ngspice

ROOT    = pathlib.Path(__file__).resolve().parent.parent
VIEW    = ROOT / "views" / "brokaw.spice"
FIGURES = ROOT / "views" / "brokaw.json"
BENCH   = ROOT / "benches" / "mc.sp"

SAMPLES  = 40
ROOM     = 27.0
WORKERS  = 4
TOLERANCE = 0.25


def _mos_only_header(spec):
    # Mismatch on the hv MOS models alone; HBT, rppd and MIM stay typical.
    corner = spec.typical
    lines = []
    for field, _, _ in kit.CORNER_LIBRARIES:
        library = kit.corner_library(spec.kit_root, field)
        name = library.section(getattr(corner, field), mismatch=(field == "process"))
        lines.append(f".lib {library.path} {name}")
    return lines


def _deck(spec, cells, seed):
    body = BENCH.read_text().replace("$ROOT/benches", str(BENCH.parent)).splitlines()
    return "\n".join([body[0], *_mos_only_header(spec), f".option seed={seed}",
                      f".temp {ROOM:g}", ".param vdd=3.3", cells, *body[1:], ""])


@pytest.fixture(scope="module")
def samples(spec, tmp_path_factory):
    cells = VIEW.read_text()
    root = tmp_path_factory.mktemp("mirror_mc")

    def one(seed):
        result = ngspice.run(_deck(spec, cells, seed), root / f"sample_{seed}", spec.kit_root,
                             expect=("vref",))
        return result.value("vref")

    with ThreadPoolExecutor(WORKERS) as pool:
        return list(pool.map(one, range(1, SAMPLES + 1)))


def _mirror_term(spec):
    sized = json.loads(FIGURES.read_text())["cells"]["brokaw"]
    figures = sized["sizing"]
    device = next(entry for entry in sized["devices"] if entry["name"] == "MPA")
    width = float(design.spice_length(device["params"]["w"]))
    length = float(design.spice_length(device["params"]["l"]))
    pmos = kit.read_mos(spec.kit_root, device["model"])
    hbt = kit.read_hbt(spec.kit_root)
    error = budget.mirror_error(pmos.a_vt, pmos.a_beta, pmos.sigma_w, pmos.sigma_l,
                                width, length, figures["mirror_gm_over_id"])
    return budget.mirror_sigma(hbt.nf, ROOM, spec.core.emitter_ratio, figures["gain"],
                               error, figures["vb"])


def test_every_sample_settled(samples):
    assert len(samples) == SAMPLES
    assert all(1.15 <= value <= 1.30 for value in samples)
    # print keeps 7 digits, so two samples can coincide; mismatch must act
    assert len(set(samples)) > SAMPLES // 2


def test_mirror_term_within_25_percent(spec, samples):
    measured = statistics.stdev(samples) / statistics.mean(samples)
    assert measured == pytest.approx(_mirror_term(spec), rel=TOLERANCE)
