# ----------------------------------------------------------------------------
# test_reference.py   whole-cell sizing steps 3, 4 and 6
# ----------------------------------------------------------------------------

import dataclasses
import json
import math
import pathlib
import types

import pytest

from pocogap import design, ngspice, reference
from pocogap.design import Section, Split
from pocogap.sizing import SizingError

from test_sizing import PlainRppd

# 100 ohm/sq without heads, so a unit of 1 um by 50 um is 5 kohm
UNIT_W = 1e-6
UNIT_L = 50e-6
TEMPS = reference.sweep_temperatures()


def _core(gain=8.0, vb=1.04):
    return types.SimpleNamespace(gain=gain, r1_units=4, unit_w=UNIT_W, unit_l=UNIT_L,
                                 vb=vb, qa_count=32, unit_ohms=5000.0)


def _bow(drift):
    # parabola about the sweep's middle whose box spread is `drift` ppm/C
    middle = (TEMPS[0] + TEMPS[-1]) / 2
    nearest = min(abs(temp - middle) for temp in TEMPS)
    return drift * (TEMPS[-1] - TEMPS[0]) / ((TEMPS[-1] - middle) ** 2 - nearest ** 2)


class StandIn:
    # VREF(T) = VB (1 + Ra/Rb) + base Ra, tilted by `slope` ppm/C per unit of
    # R2 away from each corner's zero and bowed by its own curvature
    def __init__(self, zeros, bows=None, slope=90.0, vb=1.036, base=0.0, shape=None):
        self.zeros = zeros
        self.bows = bows or {name: 14.0 for name in zeros}
        self.slope = slope
        self.vb = vb
        self.base = base
        self.shape = shape or (lambda offset: offset)
        self.jobs = []

    def __call__(self, jobs):
        self.jobs += jobs
        return [self.sweep(point, corner) for _, point, corner in jobs]

    def sweep(self, point, corner):
        tilt = self.slope * self.shape(point.r2_units - self.zeros[corner.name])
        room = self.vb * (1 + point.ra.units / point.rb.units) + self.base * point.ra.units
        bow = _bow(self.bows[corner.name])
        middle = (TEMPS[0] + TEMPS[-1]) / 2

        def relative(temp):
            return 1e-6 * (tilt * (temp - 27.0)
                           - bow * ((temp - middle) ** 2 - (27.0 - middle) ** 2))

        return reference.Sweep(corner=corner.name, temps=TEMPS,
                               vref=tuple(room * (1 + relative(temp)) for temp in TEMPS),
                               vref_room=room,
                               vb_room=self.vb, overdrive=0.55, gm_over_id=3.4)


def _zeros(spec, typical=15.88, **others):
    zeros = {corner.name: typical for corner in spec.corners}
    zeros.update(others)
    return zeros


# ============================================================================
# Secant
# ============================================================================

def _batch(function):
    return lambda values: [(value, function(value)) for value in values]


def test_secant_converges_on_a_line():
    calls = []
    zero, history = reference.secant(_batch(lambda x: calls.append(x) or 2.0 * (x - 15.9)),
                                     16.2, 15.7, 1e-9, 8, "line")
    assert zero == pytest.approx(15.9, abs=1e-9)
    assert len(history) == len(calls) == 3


def test_secant_converges_on_a_curve():
    zero, history = reference.secant(_batch(lambda x: math.exp(x - 15.0) - 2.0),
                                     16.2, 15.7, 1e-6, 8, "curve")
    assert zero == pytest.approx(15.0 + math.log(2.0), abs=1e-6)
    assert len(history) <= 8


def _scripted(values):
    # returns the listed values in turn, whatever the point
    remaining = list(values)
    return lambda points: [(point, remaining.pop(0)) for point in points]


LATE = (5.0, 4.0, 3.0, 2.5, 2.0, 1.5, 1.0, 0.0)


def test_secant_converging_on_its_eighth_sweep_passes():
    zero, history = reference.secant(_scripted(LATE), 1.0, 2.0, 1e-6, 8, "late")
    assert len(history) == 8 and history[-1][1] == 0.0


def test_secant_fails_after_its_limit_of_sweeps():
    with pytest.raises(SizingError, match="still 1 after 7 sweeps"):
        reference.secant(_scripted(LATE), 1.0, 2.0, 1e-6, 7, "late")


def test_secant_that_does_not_converge_stops_at_eight_sweeps():
    calls = []
    with pytest.raises(SizingError, match="after 8 sweeps"):
        reference.secant(_batch(lambda x: calls.append(x) or math.exp(-x)), 0.0, 1.0, 1e-6, 8,
                         "decay")
    assert len(calls) == 8


def test_secant_without_slope_fails():
    with pytest.raises(SizingError, match="no slope"):
        reference.secant(_batch(lambda x: 1.0), 1.0, 2.0, 1e-6, 8, "flat")


# ============================================================================
# Worst corners
# ============================================================================

@pytest.mark.parametrize("order", [1, -1])
def test_two_worst_corners_in_either_order(order):
    drifts = {"tt": 13.7, "sf_cold": 52.1, "ff_hot": 23.5, "fs_hot": 49.9}
    ordered = dict(list(drifts.items())[::order])
    assert reference.worst_two(ordered) == ("sf_cold", "fs_hot")
    drifts.update(fs_hot=52.2)
    ordered = dict(list(drifts.items())[::order])
    assert reference.worst_two(ordered) == ("fs_hot", "sf_cold")


def test_equal_worst_corners_go_by_name():
    assert reference.worst_two({"sf_cold": 50.0, "fs_hot": 50.0, "tt": 1.0}) == \
        ("fs_hot", "sf_cold")


# ============================================================================
# Unit sections
# ============================================================================

@pytest.mark.parametrize("value, whole, series, parallel", [
    (15.0, 14, 1, 1),      # exact either way, the fewest units and then the most whole
    (15.5, 15, 1, 2),
    (15.75, 15, 3, 4),
    (15.34, 15, 1, 3),
    (15.005, 14, 1, 1),    # 15 + 1/4 is 0.245 away
    (0.3, 0, 1, 3),        # 1/3 is 0.033 away, 1/4 is 0.05
    (8.75429, 8, 3, 4),
])
def test_realise_worked_cases(value, whole, series, parallel):
    assert reference.realise(value, 4) == Split(whole, Section(series, parallel))


def test_realise_with_a_smaller_set():
    # with a and b up to 2, 15.75 lies 0.25 from 15 + 1/2 (17 units) and from
    # 15 + 1/1 (16 units)
    assert reference.realise(15.75, 2) == Split(15, Section(1, 1))


def test_r2_of_the_cell():
    # 15.88 - 7/8 = 15.005 gives 14 fixed units and one odd unit, 15.875 in all
    split = reference.r2_split(15.88, 16, 4)
    assert split == Split(14, Section(1, 1))
    assert split.units + design.trim_units(8) == 15.875


def test_r2_of_sixteen_units_passes():
    # 16 - 7/8 = 15 + 1/8, reachable with b up to 8
    split = reference.r2_split(16.0, 16, 8)
    assert split == Split(15, Section(1, 8))
    assert split.units + design.trim_units(8) == 16.0


@pytest.mark.parametrize("units", [16.13, 16.2])
def test_r2_just_past_sixteen_units_is_refused(units):
    # 15 + 1/4 + 7/8 and 15 + 1/3 + 7/8 pass the 16 units
    with pytest.raises(SizingError, match="more than the 16 units allowed"):
        reference.r2_split(units, 16, 4)


def test_r2_below_one_fixed_unit_is_refused():
    with pytest.raises(SizingError, match="no fixed unit"):
        reference.r2_split(1.5, 16, 4)


def test_trim_sections():
    assert design.trim_units(8) == 0.875
    assert design.trim_units(15) == 0.0
    assert design.trim_units(0) == 1.875
    # 1/2 of two, 1/4 of four and 1/8 of eight parallel units
    assert design.trim_spread_terms(8) == pytest.approx(0.25 / 2 + 0.0625 / 4 + 1 / 64 / 8)


def test_spread_units_worked():
    # 14 + 1/1 + trim at code 8: 15.875^2 / (15 + 0.14258)
    terms = Split(14, Section(1, 1)).spread_terms() + design.trim_spread_terms(8)
    assert design.spread_units(15.875, terms) == pytest.approx(15.875 ** 2 / 15.142578125)
    # 8 + 3/4 with the odd part of twelve units
    assert Split(8, Section(3, 4)).spread_terms() == pytest.approx(8 + 0.75 ** 2 / 12)


@pytest.mark.parametrize("ratio, total, ra, rb", [
    # 10 of 40 and 8 of 48 as 8 + 4/2 and 6 + 4/2, because 9 + 1/1 and 7 + 1/1
    # leave an odd count of whole units, which the two divider rows cannot share
    (0.25, 50.0, Split(8, Section(4, 2)), 40),
    (1 / 6, 56.0, Split(6, Section(4, 2)), 48),
    # 55.93 / 1.182381 = 47.30; of 45 to 49 units, 48 x 0.182381 = 8.7543 lies
    # 0.0043 from 8 + 3/4, the others 0.04 or more from their nearest
    (0.182381, 55.93, Split(8, Section(3, 4)), 48),
])
def test_divider_worked_cases(ratio, total, ra, rb):
    assert reference.divider(ratio, total, 4) == (ra, Split(rb, None))


@pytest.mark.parametrize("ra, rb, fits", [
    (Split(8, Section(3, 4)), Split(48, None), True),
    (Split(8, Section(4, 2)), Split(40, None), True),
    (Split(9, Section(1, 1)), Split(40, None), False),      # odd whole count
    (Split(8, Section(2, 1)), Split(40, None), False),      # a rung of one unit
    (Split(8, Section(3, 4)), Split(47, None), False),      # odd Rb
])
def test_divider_fits_the_two_rows(ra, rb, fits):
    assert reference.divider_fits(ra, rb) is fits


def test_divider_refuses_when_no_pair_fits():
    # with sections of one unit, every Ra holds an odd section of a single
    # unit, which the two rows cannot share
    with pytest.raises(SizingError, match="places in the divider rows"):
        reference.divider(0.125, 9.0, 1)


def test_divider_needs_a_positive_ratio():
    with pytest.raises(SizingError, match="VB above the VREF target"):
        reference.divider(-0.01, 56.0, 4)


# ============================================================================
# Sweep tables
# ============================================================================

def _tables(temps=TEMPS, room_end=27.0, current=2.5e-6, vb=1.036, drop=None):
    def table(points):
        columns = {reference.SCALE: tuple(points)}
        for key, column in reference.COLUMNS.items():
            values = {"vref": 1.22, "vb": vb, "vgs": 1.24, "vth": 0.69, "gm": 8.5e-6,
                      "ids": 2.5e-6, "idd": -13e-6, "ca": 1.25, "cb": 1.26, "ea": 0.3,
                      "eb": 0.355}
            columns[column] = tuple(
                current * (temp + 273.15) / 300.15 if key in ("ia", "ib") else values[key]
                for temp in points)
        if drop:
            columns.pop(drop)
        return columns

    room = tuple(-40.0 + 6.7 * index for index in range(10)) + (room_end,)
    return {reference.SWEEP_TABLE: table(temps), reference.ROOM_TABLE: table(room)}


def test_sweep_of_a_sound_table():
    sweep = reference.read_sweep(_tables(), "tt", 2.5e-6, "case")
    assert sweep.temps == TEMPS and len(sweep.vref) == 34
    assert sweep.drift == 0.0
    assert sweep.overdrive == pytest.approx(0.55)
    assert sweep.gm_over_id == pytest.approx(3.4)


@pytest.mark.parametrize("tables, message", [
    (_tables(drop=reference.COLUMNS["ia"]), "no column"),
    (_tables(temps=TEMPS[:-1]), "holds 33 points"),
    (_tables(temps=TEMPS[:-1] + (126.0,)), "holds 34 points"),
    (_tables(room_end=25.0), "does not end at 27 C"),
    (_tables(vb=1.3001), "VB = 1.3 V"),
    (_tables(current=3.751e-6), "branch current ia"),
    (_tables(current=1.249e-6), "branch current ia"),
])
def test_garbled_sweep_fails(tables, message):
    with pytest.raises(ngspice.NgspiceError, match=message):
        reference.read_sweep(tables, "tt", 2.5e-6, "case")


def test_sweep_reads_supply_vce_and_delta_vbe():
    sweep = reference.read_sweep(_tables(), "tt", 2.5e-6, "case")
    # VCE of QB is 1.26 - 0.355, of QA 1.25 - 0.3
    assert sweep.supply_room == pytest.approx(13e-6)
    assert sweep.vce_room == pytest.approx(0.95)
    assert sweep.dvbe_room == pytest.approx(0.055)
    assert sweep.at("supply", 125.0) == pytest.approx(13e-6)


def _linear(values=None):
    temps = TEMPS
    return reference.Sweep(corner="tt", temps=temps, vref=tuple(1.2 for _ in temps),
                           vref_room=1.21, vb_room=1.04, overdrive=0.55, gm_over_id=3.4,
                           supply=tuple(1e-6 * (10 + 0.05 * temp) for temp in temps),
                           vce=tuple(0.9 - 0.001 * temp for temp in temps),
                           supply_room=99.0, vce_room=0.5)


@pytest.mark.parametrize("temp, supply, vce", [
    (-40.0, 8.0e-6, 0.94), (125.0, 16.25e-6, 0.775), (27.0, 99.0, 0.5),
    (27.5, 11.375e-6, 0.8725), (-37.5, 8.125e-6, 0.9375)])
def test_figure_at_a_corner_temperature(temp, supply, vce):
    sweep = _linear()
    assert sweep.at("supply", temp) == pytest.approx(supply)
    assert sweep.at("vce", temp) == pytest.approx(vce)


@pytest.mark.parametrize("temp", [-40.01, 125.01])
def test_figure_outside_the_sweep_fails(temp):
    with pytest.raises(SizingError, match="holds no supply"):
        _linear().at("supply", temp)


def test_figure_of_a_sweep_without_the_column_fails():
    sweep = dataclasses.replace(_linear(), vce=())
    with pytest.raises(SizingError, match="holds no vce"):
        sweep.at("vce", 125.0)


def test_currents_follow_absolute_temperature():
    # 1.4999 times the PTAT value is 4.97 uA at 125 C, 99% above 2.5 uA
    reference.read_sweep(_tables(current=2.5e-6 * 1.4999), "tt", 2.5e-6, "case")


def test_box_drift_worked():
    # a 10 uV/C slope on 1.2 V is 8.333 ppm/C, and a dip at 40 C to 1 mV
    # below the cold end widens the box to (1.65 + 1) mV / 1.2 V / 165 C
    vref = [1.2 + 10e-6 * (temp - 27.0) for temp in TEMPS]
    sweep = reference.Sweep(corner="tt", temps=TEMPS, vref=tuple(vref), vref_room=1.2,
                            vb_room=1.04, overdrive=0.55, gm_over_id=3.4)
    assert sweep.drift == pytest.approx(8.3333, abs=1e-4)
    assert sweep.tilt == pytest.approx(8.3333, abs=1e-4)
    vref[TEMPS.index(40.0)] -= 1e-3 + 10e-6 * (40.0 - 27.0) + 10e-6 * 67.0
    sweep = dataclasses.replace(sweep, vref=tuple(vref))
    assert sweep.drift == pytest.approx(13.384, abs=1e-3)
    assert sweep.tilt == pytest.approx(8.3333, abs=1e-4)
    falling = dataclasses.replace(sweep, vref=tuple(2.4 - value for value in vref))
    assert falling.tilt == pytest.approx(-8.3333, abs=1e-4)
    assert falling.drift == pytest.approx(13.384, abs=1e-3)


def test_missing_table_fails():
    tables = _tables()
    tables.pop(reference.ROOM_TABLE)
    with pytest.raises(ngspice.NgspiceError, match="no table room.txt"):
        reference.read_sweep(tables, "tt", 2.5e-6, "case")


def test_garbled_ngspice_table_file_fails(tmp_path):
    path = tmp_path / reference.SWEEP_TABLE
    path.write_text("temp-sweep v(vref)\n-40 1.22\n-35 1.22 1.0\n")
    with pytest.raises(ngspice.NgspiceError, match="3 of 2 columns"):
        ngspice.read_table(path)


def test_deck_carries_the_convergence_aids():
    deck = reference.sweep_deck(["* models"], "* cells", 3.3).splitlines()
    assert ".options rshunt=1e12" in deck
    assert (".nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 "
            "v(xdut.vc)=2.2") in deck
    assert "xdut VDD VSS VDD VREF VREF VSS VSS VSS VDD brokaw" in deck
    assert "dc temp -40 125 5" in deck and "dc temp -40 27 6.7" in deck


def test_point_of_the_search():
    ra, rb = Split(8, None), Split(48, None)
    point = reference.search_point(15.88, PlainRppd(), UNIT_W, UNIT_L, ra, rb)
    # 15.88 - 7/8 = 15.005, so 14 fixed units and 1.005 units of one section
    assert (point.r2_fixed, point.r2_odd) == (14, Section(1, 1))
    assert point.r2_length == pytest.approx(50.25e-6, abs=1e-12)
    assert point.r2_units == pytest.approx(15.88, abs=1e-9)


# ============================================================================
# Steps 3, 6 and 4 with a stand-in for ngspice
# ============================================================================

def test_tune_converges_without_recentring(spec):
    stand_in = StandIn(_zeros(spec, fs_hot=15.6))
    tuning = reference.tune(spec, _core(), stand_in, PlainRppd())
    assert tuning.r2_zero == 15.88
    assert abs(tuning.secant[-1][1]) <= reference.DIFFERENCE_MAX
    assert len(tuning.secant) == 3
    assert tuning.r2_minimax is None and tuning.worst == ()
    assert tuning.r2 == Split(14, Section(1, 1)) and tuning.r2_units == 15.875
    assert set(tuning.final) == {corner.name for corner in spec.corners}
    assert tuning.final["tt"].vref_room == pytest.approx(1.225, abs=2e-3)
    assert tuning.corrected is None
    labels = [label for label, _, _ in stand_in.jobs]
    assert len(labels) == len(set(labels))


def _worst_at(spec, drift):
    # fs_hot's zero moved until its box drift is `drift` at R2 = 15.5
    zeros = _zeros(spec, typical=15.5)
    stand_in = StandIn(zeros)
    corner = [each for each in spec.corners if each.name == "fs_hot"][0]
    point = reference.search_point(15.5, PlainRppd(), UNIT_W, UNIT_L, Split(8, None),
                                   Split(48, None))
    low, high = 0.0, 2.0
    for _ in range(60):
        middle = (low + high) / 2
        zeros["fs_hot"] = 15.5 + middle
        if stand_in.sweep(point, corner).drift < drift:
            low = middle
        else:
            high = middle
    return zeros


@pytest.mark.parametrize("drift, recentred", [(47.99, False), (48.01, True)])
def test_recentring_starts_just_past_eighty_percent(spec, drift, recentred):
    zeros = _worst_at(spec, drift)
    tuning = reference.tune(spec, _core(), StandIn(zeros), PlainRppd())
    assert tuning.zero_sweeps["fs_hot"].drift == pytest.approx(drift, abs=0.005)
    assert (tuning.r2_minimax is not None) == recentred


@pytest.mark.parametrize("reverse", [False, True])
@pytest.mark.parametrize("worse, other", [("fs_hot", "sf_cold"), ("sf_cold", "fs_hot")])
def test_minimax_on_the_two_worst_corners(spec, reverse, worse, other):
    # fs_hot tilts one way and sf_cold the other, one of them further
    offsets = {worse: 0.7, other: 0.45}
    zeros = _zeros(spec, typical=15.5, fs_hot=15.5 + offsets["fs_hot"],
                   sf_cold=15.5 - offsets["sf_cold"])
    if reverse:
        spec = dataclasses.replace(spec, corners=spec.corners[::-1])
    tuning = reference.tune(spec, _core(), StandIn(zeros), PlainRppd())
    assert tuning.worst == (worse, other)
    assert tuning.r2_zero == 15.5
    assert tuning.r2_minimax != tuning.r2_zero
    assert tuning.r2_chosen == tuning.r2_minimax
    assert abs(tuning.recentring[-1][1]) <= reference.BALANCE_MAX
    # both corners at the minimax lie below the worse one at the typical zero
    assert max(tuning.final[worse].drift, tuning.final[other].drift) < \
        tuning.zero_sweeps[worse].drift


def test_divider_corrected_once_for_base_current(spec):
    # Step 2's VB of 1.10 V sets Ra near 6.6 units in step 3's deck, and 1.5 mV
    # per Ra unit then moves VREF by about 4 mV once Ra grows to about 9
    tuning = reference.tune(spec, _core(vb=1.10), StandIn(_zeros(spec), base=1.5e-3),
                            PlainRppd())
    assert tuning.corrected is not None and tuning.corrected != tuning.ratio
    assert abs(tuning.vref_confirmed - 1.225) > reference.VREF_MISS
    assert tuning.final["tt"].vref_room == pytest.approx(1.225, abs=1e-3)


def test_tune_that_does_not_converge_fails(spec):
    # a cube-root tilt drives the secant away from the zero
    stand_in = StandIn(_zeros(spec), shape=lambda offset: math.copysign(abs(offset) ** (1 / 3),
                                                                         offset))
    with pytest.raises(SizingError, match="step 3: VREF.*after 8 sweeps"):
        reference.tune(spec, _core(), stand_in, PlainRppd())
    assert len(stand_in.jobs) == 8


def test_tune_refuses_more_than_sixteen_units(spec):
    with pytest.raises(SizingError, match="more than the 16 units allowed"):
        reference.tune(spec, _core(gain=8.3), StandIn(_zeros(spec, typical=16.2)), PlainRppd())


# ============================================================================
# Figures for the Monte Carlo report
# ============================================================================

def _description(spec):
    sizing = types.SimpleNamespace(
        qa_count=32, branch_current=2.5e-6, dvbe=0.05475, gain=8.07, r1=21900.0,
        r2=87600.0, unit_ohms=5475.0, unit_w=2.2e-6, unit_l=46.31e-6, r1_units=4,
        r2_units=16, sigma_total=0.0057)
    figures = {"gain": 7.9375, "vb": 1.0355, "mirror_vov": 0.55,
               "r2_spread_units": 16.6428, "ra_spread_units": 9.51456,
               "rb_spread_units": 48.0}
    tuned = design.Reference(r2=Split(14, Section(1, 1)), ra=Split(8, Section(3, 4)),
                             rb=Split(48, None), figures=figures)
    return design.describe(spec, sizing, tuned)


def test_monte_carlo_figures_of_the_description(spec, tmp_path):
    from pocogap import mcreport

    figures = reference.mc_figures(_description(spec))
    assert set(figures) == set(mcreport.FIGURE_KEYS)
    assert figures["emitter_ratio"] == 8 and figures["qa_count"] == 32
    assert figures["unit_w"] == 2.2e-6 and figures["unit_l"] == 46.31e-6
    assert figures["mirror_w"] == 10e-6 and figures["mirror_l"] == 18e-6
    assert (figures["r2_units"], figures["ra_units"], figures["rb_units"]) == \
        (16.6428, 9.51456, 48.0)
    path = tmp_path / "mc_figures.json"
    path.write_text(json.dumps(figures))
    assert mcreport.read_figures(path) == figures


def test_monte_carlo_figures_need_the_full_reference(spec):
    description = _description(spec)
    description["cells"].pop("brokaw")
    with pytest.raises(design.DesignError, match="lacks a Monte Carlo figure"):
        reference.mc_figures(description)
    description = _description(spec)
    description["cells"]["brokaw"]["sizing"].pop("vb")
    with pytest.raises(design.DesignError, match="'vb'"):
        reference.mc_figures(description)


# ============================================================================
# Step 3 on the real cell
# ============================================================================

@pytest.fixture(scope="module")
def zero_on_the_cell(spec, sized, tmp_path_factory):
    from pocogap import kit

    rppd = kit.read_rppd(spec.kit_root)
    total = reference.divider_total(spec, sized, rppd)
    ra, rb = reference.divider(spec.output.vref_target / sized.vb - 1.0, total,
                               spec.resistor.odd_units_max)
    simulator = reference.Simulator(spec, sized, tmp_path_factory.mktemp("step3"))

    def point(units):
        return reference.search_point(units, rppd, sized.unit_w, sized.unit_l, ra, rb)

    zero, history = reference.zero_tilt(spec, sized, simulator, point)
    sweep = simulator([("check", point(zero), spec.typical)])[0]
    return zero, history, sweep


def test_step_two_ratio_within_ten_percent_of_step_three(sized, zero_on_the_cell):
    zero, history, _ = zero_on_the_cell
    assert abs(history[-1][1]) <= reference.DIFFERENCE_MAX
    assert len(history) <= reference.SECANT_SWEEPS
    step2 = sized.gain / 2.0
    step3 = zero / sized.r1_units
    assert abs(step2 - step3) / step3 <= 0.10


def test_mirror_gm_over_id_against_its_overdrive(zero_on_the_cell):
    # the budget's 2/Vov against gm/ID of the same device
    _, _, sweep = zero_on_the_cell
    assert 0.3 < sweep.overdrive < 0.9
    assert 2.0 / sweep.overdrive == pytest.approx(sweep.gm_over_id, rel=0.20)


# ============================================================================
# Report
# ============================================================================

def _spread():
    return types.SimpleNamespace(temperature=125.0, hbt=0.0056, ratio=0.0005, mirror=0.0011,
                                 divider=0.0001, total=0.0057)


def test_report_without_recentring(spec):
    tuning = reference.tune(spec, _core(), StandIn(_zeros(spec)), PlainRppd())
    text = reference.tuning_report(tuning, spec, _core(), _spread(), "build/brokaw/runs")
    assert text.startswith("## 4 Temperature sweep of the whole cell")
    assert "build/brokaw/runs/step3" in text and "build/brokaw/runs/step4" in text
    assert "so R2's target was not re-centred and stays at 15.88 units, realised as " \
           "15.8750 units" in text
    assert "| R2 | 14 | 1/1, trim 0.875 | 15.8750 |" in text
    assert "so no correction was needed" in text
    assert "| Total | 0.570 % (3 sigma 1.71 %) |" in text
    assert text.count("| tt |") == 2


def test_report_with_recentring_and_correction(spec):
    zeros = _zeros(spec, typical=15.5, fs_hot=16.2, sf_cold=15.05)
    tuning = reference.tune(spec, _core(vb=1.10), StandIn(zeros, base=1.5e-3), PlainRppd())
    text = reference.tuning_report(tuning, spec, _core(), _spread(), "runs")
    assert "R2 was therefore re-centred" in text
    assert "| Step | R2 | Drift of fs_hot less sf_cold |" in text
    assert f"{tuning.r2_minimax:.2f} units for the minimax" in text
    assert "Ra/Rb was therefore set once more" in text


# ============================================================================
# Second state
# ============================================================================

def _points(vrefs, current=2.5e-6, temps=TEMPS, odd=()):
    points = []
    for index, (temp, vref) in enumerate(zip(temps, vrefs)):
        branch = current * (temp + 273.15) / 300.15
        if index in odd:
            branch = 11.6e-6
        points.append({"temp": temp, "vref": vref, "vb": 1.04, "ia": branch, "ib": branch})
    return points


def test_clean_sweep_has_no_second_state():
    vrefs = [1.22 + 1e-5 * temp for temp in TEMPS]
    assert reference.other_state(_points(vrefs), 2.5e-6) == []


def test_one_point_on_another_state_between_two_normal_ones():
    # the point at 30 C latched near VDD with 11.6 uA in a branch
    index = TEMPS.index(30.0)
    vrefs = [1.22] * len(TEMPS)
    vrefs[index] = 3.16
    points = _points(vrefs, odd=(index,))
    assert reference.other_state(points, 2.5e-6) == [index]
    assert reference.neighbour(index, [index], len(points)) == index - 1


def test_vref_alone_just_past_its_window_is_another_state():
    vrefs = [1.22] * len(TEMPS)
    vrefs[5] = 1.22 + reference.VREF_JUMP * 1.001
    vrefs[9] = 1.22 - reference.VREF_JUMP * 0.999
    assert reference.other_state(_points(vrefs), 2.5e-6) == [5]


def test_neighbour_of_the_cold_end_is_the_next_normal_point():
    assert reference.neighbour(0, [0, 1], 34) == 2
    assert reference.neighbour(33, [33], 34) == 32
    assert reference.neighbour(0, [0, 1, 2], 3) is None


class Recheck:
    # ngspice stand-in: the recheck deck returns one point at `vref` and
    # `current` per branch
    def __init__(self, vref, current):
        self.vref = vref
        self.current = current
        self.decks = []

    def __call__(self, deck, folder, kit_root, expect=(), tables=()):
        self.decks.append(deck)
        columns = {reference.SCALE: (30.0,)}
        for key, column in reference.COLUMNS.items():
            columns[column] = (self.current if key in ("ia", "ib") else
                               self.vref if key == "vref" else 1.0,)
        return ngspice.Result(folder=folder, log="", tables={reference.RECHECK_TABLE: columns})


def _odd_table(index):
    tables = _tables()
    sweep = {name: list(values) for name, values in tables[reference.SWEEP_TABLE].items()}
    sweep[reference.COLUMNS["vref"]][index] = 3.16
    sweep[reference.COLUMNS["ia"]][index] = 11.6e-6
    nodes = {reference.SCALE: TEMPS, "vref": tuple(1.2 + 0.001 * temp for temp in TEMPS),
             "xdut.xa": tuple(2.0 for _ in TEMPS), "vdd#branch": tuple(0.0 for _ in TEMPS),
             "@n.xdut.xmpa.nsg13_hv_pmos[ids]": tuple(1.0 for _ in TEMPS)}
    return {name: tuple(values) for name, values in sweep.items()}, nodes


def _simulator(spec):
    core = types.SimpleNamespace(branch_current=2.5e-6)
    return reference.Simulator(spec, core, "/nonexistent")


def test_second_state_run_again_from_the_neighbour_leaves_it(spec, monkeypatch):
    index = TEMPS.index(30.0)
    table, nodes = _odd_table(index)
    stand_in = Recheck(1.2211, 2.5e-6 * 303.15 / 300.15)
    monkeypatch.setattr(reference.ngspice, "run", stand_in)
    fixed, temps = _simulator(spec)._recheck(table, nodes, ["* models"], "* cells", 3.3,
                                             pathlib.Path("/nonexistent"), reference.SWEEP_TABLE)
    assert temps == [30.0]
    assert fixed[reference.COLUMNS["vref"]][index] == 1.2211
    # the node set comes from 25 C, the colder neighbour
    deck = stand_in.decks[0].splitlines()
    assert ".nodeset v(vref)=1.225" in deck and ".nodeset v(xdut.xa)=2" in deck
    assert not any("#" in line or "@" in line for line in deck if line.startswith(".nodeset"))
    assert "dc temp 30 30 1" in deck


def test_second_state_that_stays_is_refused_with_its_temperature(spec, monkeypatch):
    index = TEMPS.index(30.0)
    table, nodes = _odd_table(index)
    monkeypatch.setattr(reference.ngspice, "run", Recheck(3.1602, 11.6e-6))
    with pytest.raises(reference.SecondState, match=r"second state at 30 C: VREF = 3\.16 V"):
        _simulator(spec)._recheck(table, nodes, ["* models"], "* cells", 3.3,
                                  pathlib.Path("/nonexistent"), reference.SWEEP_TABLE)


def test_clean_table_is_not_run_again(spec, monkeypatch):
    stand_in = Recheck(1.22, 2.5e-6)
    monkeypatch.setattr(reference.ngspice, "run", stand_in)
    table = _tables()[reference.SWEEP_TABLE]
    fixed, temps = _simulator(spec)._recheck(table, {}, [], "", 3.3,
                                             pathlib.Path("/nonexistent"), reference.SWEEP_TABLE)
    assert temps == [] and fixed is table and stand_in.decks == []


def test_node_table_without_a_node_fails():
    with pytest.raises(ngspice.NgspiceError, match="no node voltage"):
        reference.node_voltages({reference.SCALE: (1.0,), "vdd#branch": (0.0,)}, 0)


# ============================================================================
# Realisations of R2
# ============================================================================

def test_realisations_of_r2_nearest_first():
    choices = reference.r2_choices(15.88, 16, 4, 0.3)
    values = [split.units + design.trim_units(reference.TRIM_CODE) for split in choices]
    assert values == [15.875, 15.625]
    assert choices[0] == Split(14, Section(1, 1))


def test_realisations_keep_below_the_unit_limit():
    # 16.125 (15 + 1/4) lies within reach but past 16 units
    values = [round(split.units + 0.875, 4) for split in reference.r2_choices(15.9, 16, 4, 0.5)]
    assert values == [15.875, 15.625, 15.5417]
    values = [round(split.units + 0.875, 4) for split in reference.r2_choices(15.9, 15.8, 4, 0.5)]
    assert values == [15.625, 15.5417]


# ============================================================================
# Start of the other corners
# ============================================================================

class Sweeps:
    # ngspice stand-in: clean sweep and room tables, with a node table whose
    # VREF at the first point counts the runs
    def __init__(self):
        self.decks = {}

    def __call__(self, deck, folder, kit_root, expect=(), tables=()):
        self.decks[pathlib.Path(folder).name] = deck
        found = _tables()
        for name in (reference.SWEEP_TABLE, reference.ROOM_TABLE):
            temps = found[name][reference.SCALE]
            found[reference.NODE_TABLES[name]] = {
                reference.SCALE: temps,
                "vref": tuple(1.2 + 0.001 * len(self.decks) for _ in temps),
                "xdut.xa": tuple(2.0 for _ in temps)}
        return ngspice.Result(folder=folder, log="", tables=found)


def _nodesets(deck):
    return [line for line in deck.splitlines() if line.startswith(".nodeset")]


def test_other_corners_start_from_the_last_typical_sweep(spec, monkeypatch):
    stand_in = Sweeps()
    monkeypatch.setattr(reference.ngspice, "run", stand_in)
    monkeypatch.setattr(reference.Simulator, "_key",
                        lambda self, job: (job[2].name, job[2].vdd, f"* cells {job[0]}"))
    corners = {corner.name: corner for corner in spec.corners}
    simulator = reference.Simulator(spec, types.SimpleNamespace(branch_current=2.5e-6),
                                    "/nonexistent", 1)

    # no typical sweep yet: the short node set
    simulator([("a_ff", None, corners["ff_cold"]), ("a_tt", None, corners["tt"])])
    assert _nodesets(stand_in.decks["a_ff"]) == [reference.NODESET]
    assert _nodesets(stand_in.decks["a_tt"]) == [reference.NODESET]

    # a_tt was the second run, so its node table reads VREF = 1.202 V
    simulator([("b_tt", None, corners["tt"]), ("b_sf", None, corners["sf_cold"])])
    assert _nodesets(stand_in.decks["b_tt"]) == [reference.NODESET]
    assert _nodesets(stand_in.decks["b_sf"]) == [".nodeset v(vref)=1.202",
                                                 ".nodeset v(xdut.xa)=2"]

    # the typical sweep of the latest batch seeds the next one
    simulator([("c_fs", None, corners["fs_hot"])])
    assert _nodesets(stand_in.decks["c_fs"]) == [".nodeset v(vref)=1.203",
                                                 ".nodeset v(xdut.xa)=2"]
