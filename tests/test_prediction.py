# ----------------------------------------------------------------------------
# test_prediction.py   predicted rows, their bands and the worst corner
# ----------------------------------------------------------------------------

import types

import pytest

from pocogap import prediction
from pocogap.sizing import SizingError
from pocogap.spec import Corner, Row

CORNERS = (Corner("tt", "tt", "typ", "typ", "typ", 3.3, 27.0),
           Corner("ss_cold", "ss", "wcs", "wcs", "wcs", 3.3, -40.0),
           Corner("ff_hot", "ff", "bcs", "bcs", "bcs", 3.3, 125.0))
NAMES = tuple(corner.name for corner in CORNERS)


def _row(name, figure, minimum=None, maximum=None, unit="", corners=NAMES, stretch=False,
         statistic=None, cell="brokaw"):
    return Row(name=name, cell=cell, figure=figure, minimum=minimum, maximum=maximum,
               unit=unit, stretch=stretch, corners=corners, samples=40 if statistic else None,
               statistic=statistic, at={}, about="")


class Sweep:
    # stand-in with a figure per corner temperature
    def __init__(self, vref_room=1.225, drift=20.0, supply=None, vce=None, dvbe_room=0.055):
        self.vref_room = vref_room
        self.drift = drift
        self.supply = supply or {}
        self.vce = vce or {}
        self.dvbe_room = dvbe_room

    def at(self, figure, temp):
        return {"supply": self.supply, "vce": self.vce}[figure][temp]


def _evidence(sweeps, spread=0.005, pair=0.5):
    return prediction.Evidence(sweeps=sweeps, spread=lambda temp: spread * (273.15 + temp) / 398.15,
                               dvbe=0.055, pair_error=pair, typical="tt")


# ============================================================================
# Bands
# ============================================================================

def test_bands_of_the_locked_rows():
    assert prediction.band(_row("vref_27", "temp.vref_27", 1.15, 1.30)) == \
        pytest.approx((1.153, 1.297))
    assert prediction.band(_row("drift", "temp.drift_ppm", maximum=60)) == (None, 55.0)
    assert prediction.band(_row("supply_current", "supply.idd_ua", maximum=25)) == \
        (None, pytest.approx(24.4))
    low, high = prediction.band(_row("mc_spread", "mc.vref", maximum=0.008333,
                                     statistic="sigma/mean"))
    assert low is None and high == pytest.approx(0.0070, abs=1e-6)


def test_band_of_an_unknown_figure_is_refused():
    with pytest.raises(SizingError, match="no guard band"):
        prediction.band(_row("gain", "ac.gain_db", minimum=50))


def test_an_empty_band_is_refused():
    with pytest.raises(SizingError, match="empty"):
        prediction.band(_row("vref_27", "temp.vref_27", 1.200, 1.205))


@pytest.mark.parametrize("value, inside", [(54.99, True), (55.0, True), (55.01, False)])
def test_drift_just_inside_and_just_past_its_band(value, inside):
    row = _row("drift", "temp.drift_ppm", maximum=60, unit="ppm/C")
    sweeps = {name: Sweep(drift=10.0) for name in NAMES}
    sweeps["ss_cold"] = Sweep(drift=value)
    entry = prediction.predict_row(row, CORNERS, _evidence(sweeps))
    assert entry.inside is inside
    assert entry.corner == "ss_cold" and entry.room == pytest.approx(60.0 - value)


@pytest.mark.parametrize("value, inside", [(1.1529, False), (1.1531, True), (1.2969, True),
                                           (1.2971, False)])
def test_vref_just_inside_and_just_past_either_edge(value, inside):
    row = _row("vref_27", "temp.vref_27", 1.15, 1.30, unit="V")
    sweeps = {name: Sweep(vref_room=1.225) for name in NAMES}
    sweeps["ff_hot"] = Sweep(vref_room=value)
    entry = prediction.predict_row(row, CORNERS, _evidence(sweeps))
    assert entry.inside is inside and entry.corner == "ff_hot"


@pytest.mark.parametrize("value, inside", [(24.39, True), (24.41, False)])
def test_supply_at_the_corner_own_temperature(value, inside):
    row = _row("supply_current", "supply.idd_ua", maximum=25, unit="uA")
    supply = {27.0: 13e-6, -40.0: 10e-6, 125.0: value * 1e-6}
    sweeps = {name: Sweep(supply=supply) for name in NAMES}
    entry = prediction.predict_row(row, CORNERS, _evidence(sweeps))
    assert entry.value == pytest.approx(value) and entry.corner == "ff_hot"
    assert entry.inside is inside
    assert dict(entry.values)["ss_cold"] == pytest.approx(10.0)


@pytest.mark.parametrize("value, inside", [(1.489, True), (1.491, False)])
def test_vce_just_inside_and_past(value, inside):
    row = _row("hbt_vce", "op.vce_max", maximum=1.5, unit="V")
    vce = {27.0: 0.8, -40.0: value, 125.0: 0.6}
    entry = prediction.predict_row(row, CORNERS,
                                   _evidence({name: Sweep(vce=vce) for name in NAMES}))
    assert entry.inside is inside and entry.corner == "ss_cold"


@pytest.mark.parametrize("spread, inside", [(0.00699, True), (0.00701, False)])
def test_spread_budget_just_inside_and_past(spread, inside):
    row = _row("mc_spread", "mc.vref", maximum=0.008333, statistic="sigma/mean",
               corners=("tt", "ss_cold", "ff_hot"))
    entry = prediction.predict_row(row, CORNERS, _evidence({}, spread=spread))
    # the budget grows with absolute temperature, so the hot corner is worst
    assert entry.corner == "ff_hot" and entry.inside is inside
    assert entry.value == pytest.approx(100 * spread) and entry.high == pytest.approx(0.70,
                                                                                      abs=1e-4)
    assert entry.maximum == pytest.approx(0.8333)


def test_pair_error_at_the_typical_corner_only():
    row = _row("core_dvbe_error", "core_dvbe.error_pct", maximum=2.0, corners=("tt",),
               cell="brokaw_core")
    entry = prediction.predict_row(row, CORNERS, _evidence({}, pair=1.91))
    assert entry.corner == "tt" and entry.inside is False
    entry = prediction.predict_row(row, CORNERS, _evidence({}, pair=1.89))
    assert entry.inside is True


def test_dvbe_error_in_the_closed_loop():
    row = _row("dvbe_error", "op.dvbe_error_pct", maximum=2.0, corners=("tt",))
    sweeps = {"tt": Sweep(dvbe_room=0.055 * 1.0189)}
    entry = prediction.predict_row(row, CORNERS, _evidence(sweeps))
    assert entry.value == pytest.approx(1.89) and entry.inside
    sweeps = {"tt": Sweep(dvbe_room=0.055 * (1 - 0.0191))}
    assert not prediction.predict_row(row, CORNERS, _evidence(sweeps)).inside


# ============================================================================
# Worst corner
# ============================================================================

@pytest.mark.parametrize("order", [NAMES, NAMES[::-1]])
def test_worst_of_two_unequal_corners_in_both_orders(order):
    row = _row("drift", "temp.drift_ppm", maximum=60)
    corners = tuple(corner for name in order for corner in CORNERS if corner.name == name)
    sweeps = {"tt": Sweep(drift=13.0), "ss_cold": Sweep(drift=41.0), "ff_hot": Sweep(drift=36.6)}
    entry = prediction.predict_row(row, corners, _evidence(sweeps))
    assert (entry.corner, entry.value) == ("ss_cold", 41.0)


@pytest.mark.parametrize("order", [NAMES, NAMES[::-1]])
def test_worst_of_a_window_is_the_nearer_edge_in_both_orders(order):
    # 1.29 V lies 7 mV inside the top edge, 1.17 V 17 mV inside the bottom
    row = _row("vref_27", "temp.vref_27", 1.15, 1.30)
    corners = tuple(corner for name in order for corner in CORNERS if corner.name == name)
    sweeps = {"tt": Sweep(vref_room=1.225), "ss_cold": Sweep(vref_room=1.17),
              "ff_hot": Sweep(vref_room=1.29)}
    entry = prediction.predict_row(row, corners, _evidence(sweeps))
    assert entry.corner == "ff_hot"
    assert entry.room == pytest.approx(0.01)


def test_only_the_row_corners_are_predicted():
    row = _row("drift", "temp.drift_ppm", maximum=60, corners=("tt",))
    sweeps = {"tt": Sweep(drift=13.0), "ss_cold": Sweep(drift=99.0)}
    entry = prediction.predict_row(row, CORNERS, _evidence(sweeps))
    assert entry.corner == "tt" and entry.inside


def test_missing_sweep_of_a_corner_fails():
    row = _row("drift", "temp.drift_ppm", maximum=60)
    with pytest.raises(SizingError, match="no sweep of the realised cell at ss_cold"):
        prediction.predict_row(row, CORNERS, _evidence({"tt": Sweep()}))


def test_a_figure_that_is_not_a_number_fails():
    row = _row("drift", "temp.drift_ppm", maximum=60)
    sweeps = {name: Sweep(drift=float("nan")) for name in NAMES}
    with pytest.raises(SizingError, match="is nan"):
        prediction.predict_row(row, CORNERS, _evidence(sweeps))


# ============================================================================
# Rows judged elsewhere
# ============================================================================

@pytest.mark.parametrize("row, how", [
    (_row("settling", "startup_en.t_settle_us", maximum=10), prediction.BY_SIGNOFF),
    (_row("phase_margin", "loop.pm_deg", minimum=45), prediction.BY_SIGNOFF),
    (_row("ramp_start", "startup_ramp.t_settle_us", maximum=10), prediction.BY_SIGNOFF),
    (_row("psrr_10k", "psrr.psrr_10k_db", minimum=40, stretch=True), prediction.STRETCH),
    (_row("mc_samples", "mc.vref", 1.15, 1.30), prediction.BY_SIGNOFF),
    (_row("bias_current", "ptat.iout_27_ua", 1.6, 2.4, cell="ptat_bias"),
     prediction.BY_SIGNOFF),
    (_row("drift", "temp.drift_ppm", maximum=60, cell="ptat_bias"), prediction.BY_SIGNOFF),
])
def test_rows_that_the_sizing_does_not_predict(row, how):
    entry = prediction.predict_row(row, CORNERS, _evidence({}))
    assert entry.judged == how and entry.value is None and entry.inside is None


def test_misses_and_their_description():
    rows = types.SimpleNamespace(
        corners=CORNERS,
        rows=(_row("drift", "temp.drift_ppm", maximum=60, unit="ppm/C"),
              _row("settling", "startup_en.t_settle_us", maximum=10, unit="us")))
    sweeps = {name: Sweep(drift=56.5) for name in NAMES}
    found = prediction.misses(prediction.predict(rows, _evidence(sweeps)))
    assert [entry.row.name for entry in found] == ["drift"]
    assert prediction.describe_miss(found[0]) == (
        "drift (temp.drift_ppm) predicted 56.5 ppm/C at tt, past its band of 55 ppm/C "
        "(limit max 60 ppm/C)")


def test_record_of_a_row():
    row = _row("vref_27", "temp.vref_27", 1.15, 1.30, unit="V")
    entry = prediction.predict_row(row, CORNERS,
                                   _evidence({name: Sweep(vref_room=1.2378) for name in NAMES}))
    record = prediction.record(entry)
    assert record["predicted"] == 1.2378 and record["judged"] == "sizing"
    assert record["band_min"] == pytest.approx(1.153) and record["inside"] is True
    assert record["room"] == pytest.approx(0.0622)
