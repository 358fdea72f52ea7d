# ----------------------------------------------------------------------------
# conftest.py   shared fixtures: the specification and one sizing run
# ----------------------------------------------------------------------------

import pathlib

import pytest

from pocogap import respin, sizing
from pocogap.spec import load_spec

ROOT = pathlib.Path(__file__).resolve().parent.parent


@pytest.fixture(scope="session")
def spec():
    return load_spec(ROOT / "signoff" / "brokaw.limits.toml", ROOT / "designs" / "brokaw.toml")


@pytest.fixture(scope="session")
def sized(spec, tmp_path_factory):
    return sizing.size(spec, tmp_path_factory.mktemp("sizing") / "runs",
                       respin.spread_target(spec), respin.pair_tolerance(spec))
