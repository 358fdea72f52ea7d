# ----------------------------------------------------------------------------
# test_benches.py   brokaw benches on stand-in cells of known answer
# ----------------------------------------------------------------------------

import math
import pathlib
import tomllib

import pytest

from pocogap import kit, ngspice

ROOT    = pathlib.Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
CASES   = ROOT / "tests" / "cases"
LIMITS  = ROOT / "signoff" / "brokaw.limits.toml"
CONFIG  = ROOT / "signoff" / "brokaw.toml"

TYPICAL = (("cornerMOSlv.lib", "mos_tt"),
           ("cornerMOShv.lib", "mos_tt"),
           ("cornerRES.lib", "res_typ"),
           ("cornerCAP.lib", "cap_typ"),
           ("cornerHBT.lib", "hbt_typ"))

VDD       = 3.3
WINDOW    = 40.0          # us, printed for every failed start-up
SETTLE_ON = 2.8           # V on EN or VDD at which the settle stand-in starts
EN_RISE   = 10e-9         # s, EN edge of startup_en
DVBE      = 0.0547527     # V, equation value given to the op bench

# Settle stand-in whose 30 mV tail on a 100 us lag still moves by 3.9 mV
# between 40 us and 60 us of a power-up
SLOW_TAIL = ".param tail_height=0.03 tail_tau=100u"


def _tail_height(change):
    # Tail on a 100 us lag that moves by change volts from 40 us to 60 us
    return change / (math.exp(-0.4) - math.exp(-0.6))


def _limit(figure, key, path=LIMITS):
    # a row of the locked table, or of the sign-off configuration's own
    rows = tomllib.loads(path.read_text())["spec"]
    return next(row[key] for row in rows if row["figure"] == figure)


def _bench(spec, folder, bench, cell, params="", temp=27, dvbe=DVBE, expect=()):
    # The deck as signoff runs it: typical models, corner, the equation value
    # that the configuration includes from the build folder, cell, then the
    # bench, with $ROOT resolved to the test's folder
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "build" / "brokaw" / "core_dvbe.inc"
    equation = f".include {include}"
    if dvbe is not None:
        include.parent.mkdir(parents=True, exist_ok=True)
        include.write_text(f".param dvbe_equation={dvbe:.9g}\n")
    lines = (BENCHES / f"{bench}.sp").read_text().splitlines()
    models = kit.model_dir(spec.kit_root)
    cell_text = cell if "\n" in cell else (CASES / cell).read_text()
    deck = "\n".join([lines[0],
                      *(f".lib {models / library} {section}" for library, section in TYPICAL),
                      f".temp {temp}",
                      f".param vdd={VDD}",
                      ".option seed=1",
                      equation,
                      cell_text,
                      params,
                      "\n".join(lines[1:]).replace("$ROOT", str(folder)),
                      ""])
    return ngspice.run(deck, folder / "run", spec.kit_root, expect=expect)


# ============================================================================
# temp
# ============================================================================

def _temp(spec, tmp_path, params):
    result = _bench(spec, tmp_path, "temp", "brokaw_drift.sp", params,
                    expect=("vref_27", "drift_ppm"))
    return result.value("vref_27"), result.value("drift_ppm")


@pytest.mark.parametrize("slope", (40e-6, -40e-6))
def test_temp_reads_a_linear_drift_as_a_magnitude(spec, tmp_path, slope):
    vref_27, drift = _temp(spec, tmp_path, f".param drift_tc={slope}")
    assert vref_27 == pytest.approx(1.225, abs=1e-6)
    assert drift == pytest.approx(abs(slope) * 1e6, rel=1e-4)


def test_temp_box_spans_the_whole_sweep_and_reads_27_c_exactly(spec, tmp_path):
    # Parabola with its vertex at 27 C: highest at 125 C, lowest on the grid
    # at 25 C, so the box is (98^2 - 2^2) times the curvature
    vref_27, drift = _temp(spec, tmp_path, ".param drift_curve=1e-6")
    assert vref_27 == pytest.approx(1.225, abs=1e-6)
    assert drift == pytest.approx((98**2 - 2**2) * 1e-6 / 165 * 1e6, rel=1e-4)


@pytest.mark.parametrize("drift", (59.5, 60.5))
def test_temp_drift_either_side_of_the_limit(spec, tmp_path, drift):
    _, measured = _temp(spec, tmp_path, f".param drift_tc={drift * 1e-6}")
    assert measured == pytest.approx(drift, rel=1e-4)
    assert (measured > _limit("temp.drift_ppm", "max")) == (drift > 60)


@pytest.mark.parametrize("vref", (0.0, 1.14, 1.31))
def test_temp_fails_the_drift_of_a_dead_cell(spec, tmp_path, vref):
    vref_27, drift = _temp(spec, tmp_path, f".param drift_v27={vref}")
    assert vref_27 == pytest.approx(vref, abs=1e-6)
    assert drift == 1000


def test_temp_fails_without_the_cell(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        _bench(spec, tmp_path, "temp", "* no cell here\n", expect=("drift_ppm",))


# ============================================================================
# supply
# ============================================================================

def _supply(spec, tmp_path, params):
    result = _bench(spec, tmp_path, "supply", "brokaw_supply.sp", params,
                    expect=("idd_ua", "idd_off_na"))
    return result.value("idd_ua"), result.value("idd_off_na")


def test_supply_reads_both_currents(spec, tmp_path):
    on, off = _supply(spec, tmp_path, ".param supply_on=12u supply_off=30n")
    assert on == pytest.approx(12.0, rel=1e-6)
    assert off == pytest.approx(30.0, rel=1e-6)


def test_supply_currents_just_past_their_limits(spec, tmp_path):
    on, off = _supply(spec, tmp_path, ".param supply_on=25.5u supply_off=101n")
    assert on > _limit("supply.idd_ua", "max")
    assert off > _limit("supply.idd_off_na", "max")


def test_supply_dead_en_draws_the_enabled_current(spec, tmp_path):
    _, off = _supply(spec, tmp_path, ".param supply_en_ignored=1")
    assert off == pytest.approx(12000.0, rel=1e-6)


def test_supply_dead_cell_fails_both_rows(spec, tmp_path):
    on, off = _supply(spec, tmp_path, ".param supply_vref=0 supply_on=1n supply_off=1p")
    assert on == 1000
    assert off == 1e6


def test_supply_power_up_still_moving_fails_both_rows(spec, tmp_path):
    result = _bench(spec, tmp_path, "supply", "brokaw_settle.sp", SLOW_TAIL,
                    expect=("idd_ua", "idd_off_na"))
    assert result.value("idd_ua") == 1000
    assert result.value("idd_off_na") == 1e6


def test_supply_fails_without_the_cell(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        _bench(spec, tmp_path, "supply", "* no cell here\n", expect=("idd_ua",))


# ============================================================================
# loop
# ============================================================================

def _expected_margin(gain, f1, ro, rd, load=2e-12):
    # Two poles: the amplifier's, and ro || rd with the load; DC gain after
    # the divider rd / (ro + rd)
    dc_gain = gain * rd / (ro + rd)
    fo = 1.0 / (2 * math.pi * load * ro * rd / (ro + rd))
    a, b, c = 1.0 / (f1**2 * fo**2), 1.0 / f1**2 + 1.0 / fo**2, 1.0 - dc_gain**2
    crossing = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    return 180.0 - math.degrees(math.atan(crossing / f1) + math.atan(crossing / fo))


def _loop(spec, tmp_path, params, cell="brokaw_loop.sp"):
    result = _bench(spec, tmp_path, "loop", cell, params, expect=("pm_deg",))
    return result.value("pm_deg")


@pytest.mark.parametrize("gain", (1000, 19000, 21000))
def test_loop_reads_a_two_pole_margin(spec, tmp_path, gain):
    expected = _expected_margin(gain, 100, 100e3, 300e3)
    measured = _loop(spec, tmp_path, f".param loop_gain={gain} loop_f1=100 "
                                     f"loop_ro=100k loop_rd=300k")
    assert measured == pytest.approx(expected, abs=1.0)
    limit = _limit("loop.pm_deg", "min")
    if abs(expected - limit) < 2:
        assert (measured < limit) == (expected < limit)


def test_loop_that_never_reaches_unity_fails(spec, tmp_path):
    assert _loop(spec, tmp_path, ".param loop_gain=0.5") == 0


def test_loop_with_positive_feedback_at_dc_fails(spec, tmp_path):
    # VREF still sits at 1.225 V, and the gain crosses unity
    assert _loop(spec, tmp_path, ".param loop_sign=-1") == 0


def test_loop_of_a_dead_cell_fails(spec, tmp_path):
    assert _loop(spec, tmp_path, ".param loop_vref=0") == 0


def test_loop_fails_on_a_cell_with_wrong_ports(spec, tmp_path):
    cell = (CASES / "brokaw_loop.sp").read_text().replace(" VSENSE TRIM0", " TRIM0", 1)
    with pytest.raises(ngspice.NgspiceError):
        _loop(spec, tmp_path, "", cell=cell)
    assert "Too many parameters" in (tmp_path / "run" / ngspice.ERRORS).read_text()


# ============================================================================
# psrr
# ============================================================================

@pytest.mark.parametrize("ratio", (200, 99, 101))
def test_psrr_reads_a_divider(spec, tmp_path, ratio):
    result = _bench(spec, tmp_path, "psrr", "brokaw_psrr.sp", f".param psrr_ratio={ratio}",
                    expect=("psrr_10k_db",))
    measured = result.value("psrr_10k_db")
    assert measured == pytest.approx(20 * math.log10(ratio), abs=1e-3)
    assert (measured < _limit("psrr.psrr_10k_db", "min")) == (ratio < 100)


def _psrr_tail_cell(change):
    # Divider stand-in whose held end drifts on a 100 us lag, moving VREF by
    # change volts from 40 us to 60 us
    drift = _tail_height(change) * 200 / 199
    cell = (CASES / "brokaw_psrr.sp").read_text()
    return cell.replace("VHOLD HOLD VSS", "BDRIFT DRIFT VSS V = "
                        f"-{drift:.9g}*exp(-time/100u)\nVHOLD HOLD DRIFT", 1)


def test_psrr_reads_the_divider_through_a_settled_tail(spec, tmp_path):
    result = _bench(spec, tmp_path, "psrr", _psrr_tail_cell(0.5e-3), "",
                    expect=("psrr_10k_db",))
    assert result.value("psrr_10k_db") == pytest.approx(20 * math.log10(200), abs=1e-3)


def test_psrr_power_up_still_moving_fails(spec, tmp_path):
    result = _bench(spec, tmp_path, "psrr", _psrr_tail_cell(1.5e-3), "",
                    expect=("psrr_10k_db",))
    assert result.value("psrr_10k_db") == 0


def test_psrr_of_a_dead_cell_fails(spec, tmp_path):
    result = _bench(spec, tmp_path, "psrr", "brokaw_psrr.sp", ".param psrr_vref=0",
                    expect=("psrr_10k_db",))
    assert result.value("psrr_10k_db") == 0


# ============================================================================
# startup_en
# ============================================================================

def _startup_en(spec, tmp_path, params=""):
    result = _bench(spec, tmp_path, "startup_en", "brokaw_settle.sp", params,
                    expect=("t_settle_us",))
    return result.value("t_settle_us")


def _rc_settle_us(tau):
    # The stand-in starts when EN passes SETTLE_ON on its 10 ns rise
    return (SETTLE_ON / VDD * EN_RISE + tau * math.log(100)) * 1e6


@pytest.mark.parametrize("tau", (1e-6, 2.1e-6, 2.2e-6))
def test_startup_en_reads_an_rc_step(spec, tmp_path, tau):
    measured = _startup_en(spec, tmp_path, f".param settle_tau={tau}")
    assert measured == pytest.approx(_rc_settle_us(tau), abs=0.025)
    assert (measured > _limit("startup_en.t_settle_us", "max")) == (tau > 2.15e-6)


def test_startup_en_reads_a_late_glitch(spec, tmp_path):
    # 50 mV pulse 20 us after the edge, 200 ns wide with 10 ns edges; the band
    # is 12 mV, crossed on the fall 7.6 ns after it starts
    measured = _startup_en(spec, tmp_path, ".param glitch_height=0.05 glitch_at=40u")
    assert measured == pytest.approx(20.0 + 0.21 + 0.76 * 0.01, abs=0.025)


@pytest.mark.parametrize("params", (".param settle_final=0",
                                    ".param settle_en_ignored=1",
                                    ".param settle_final=1.14",
                                    ".param settle_final=1.31",
                                    ".param tail_height=0.03 tail_tau=100u"),
                         ids=("dead", "settled_at_edge", "final_low", "final_high", "slow_tail"))
def test_startup_en_prints_the_window(spec, tmp_path, params):
    assert _startup_en(spec, tmp_path, params) == WINDOW


@pytest.mark.parametrize("part", (0.049, 0.051))
def test_startup_en_judges_vref_at_the_edge_against_five_percent(spec, tmp_path, part):
    # From 4.9% of 1.2 V the lag has 0.951 of it to cover down to the 1% band;
    # from 5.1% EN did nothing and the bench prints its window
    measured = _startup_en(spec, tmp_path, f".param settle_edge={part}")
    if part < 0.05:
        delay = SETTLE_ON / VDD * EN_RISE
        assert measured == pytest.approx((delay + 1e-6 * math.log(0.951 / 0.01)) * 1e6,
                                         abs=0.025)
    else:
        assert measured == WINDOW


@pytest.mark.parametrize("final", (1.16, 1.29))
def test_startup_en_reads_finals_inside_the_window(spec, tmp_path, final):
    measured = _startup_en(spec, tmp_path, f".param settle_final={final}")
    assert measured == pytest.approx(_rc_settle_us(1e-6), abs=0.025)


def test_startup_en_reads_a_tail_that_ends_inside_the_band(spec, tmp_path):
    # 1.185 V with 1 us and 15 mV with 10 us, against a band of 12 mV
    delay = SETTLE_ON / VDD * EN_RISE

    def error(time):
        return 1.185 * math.exp(-(time - delay) / 1e-6) + 0.015 * math.exp(-(time - delay) / 10e-6)

    low, high = delay, 40e-6
    for _ in range(60):
        middle = 0.5 * (low + high)
        low, high = (middle, high) if error(middle) > 0.012 else (low, middle)
    measured = _startup_en(spec, tmp_path, ".param tail_height=0.015 tail_tau=10u")
    assert measured == pytest.approx(low * 1e6, abs=0.025)


# ============================================================================
# latch
# ============================================================================

def _latch(spec, tmp_path, params=""):
    result = _bench(spec, tmp_path, "latch", "brokaw_latch.sp", params,
                    expect=("t_return_us",))
    return result.value("t_return_us")


def _return_us(tau, final=1.2):
    # From VDD down to within 1% of the final value on a first-order lag
    return tau * math.log((VDD - final) / (0.01 * final)) * 1e6


@pytest.mark.parametrize("tau", (1e-6, 2e-6))
def test_latch_reads_a_return_from_vdd(spec, tmp_path, tau):
    measured = _latch(spec, tmp_path, f".param latch_tau={tau}")
    assert measured == pytest.approx(_return_us(tau), abs=0.025)


@pytest.mark.parametrize("window", (9.9, 10.1), ids=("inside", "past"))
def test_latch_return_either_side_of_the_window(spec, tmp_path, window):
    # a lag that reaches the 1% band just before or just after the window
    tau = window / _return_us(1.0)
    measured = _latch(spec, tmp_path, f".param latch_tau={tau:.9g}")
    assert measured == pytest.approx(window, abs=0.025)
    assert (measured > _limit("latch.t_return_us", "max", CONFIG)) == (window > 10)


def test_latch_window_is_the_settling_limit():
    assert _limit("latch.t_return_us", "max", CONFIG) == _limit("startup_en.t_settle_us", "max")


@pytest.mark.parametrize("params", (".param latch_stuck=1",
                                    ".param latch_final=0",
                                    ".param latch_final=1.14",
                                    ".param latch_final=1.31",
                                    ".param latch_tau=100u"),
                         ids=("stays_high", "dead", "final_low", "final_high", "still_moving"))
def test_latch_prints_the_run_length(spec, tmp_path, params):
    assert _latch(spec, tmp_path, params) == WINDOW


@pytest.mark.parametrize("final", (1.16, 1.29))
def test_latch_reads_finals_inside_the_window(spec, tmp_path, final):
    measured = _latch(spec, tmp_path, f".param latch_final={final}")
    assert measured == pytest.approx(_return_us(1e-6, final), abs=0.025)


def test_latch_fails_without_an_inner_net(spec, tmp_path):
    # a cell without VC, which the bench holds at VDD
    cell = (CASES / "brokaw_latch.sp").read_text().replace("RVC VC VSS 1meg\n", "")
    with pytest.raises(ngspice.NgspiceError, match="error line"):
        _bench(spec, tmp_path, "latch", cell, expect=("t_return_us",))
    assert "IC on non-existent node - xdut.vc" in (tmp_path / "run" / "run.err").read_text()


def test_latch_fails_without_the_cell(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        _bench(spec, tmp_path, "latch", "* no cell here\n", expect=("t_return_us",))


# ============================================================================
# startup_ramp
# ============================================================================

def _startup_ramp(spec, tmp_path, params):
    result = _bench(spec, tmp_path, "startup_ramp", "brokaw_settle.sp", params,
                    expect=("t_settle_us",))
    return result.value("t_settle_us")


def test_startup_ramp_reads_an_rc_step_after_a_short_ramp(spec, tmp_path):
    # The stand-in starts when VDD passes SETTLE_ON on the 10 us ramp
    measured = _startup_ramp(spec, tmp_path, ".param tramp=10u")
    expected = (10e-6 * SETTLE_ON / VDD + 1e-6 * math.log(100) - 10e-6) * 1e6
    assert measured == pytest.approx(expected, abs=0.05)


def test_startup_ramp_clamps_a_cell_settled_before_the_end(spec, tmp_path):
    measured = _startup_ramp(spec, tmp_path, ".param tramp=1m")
    assert measured == 0
    assert math.copysign(1.0, measured) == 1.0


def test_startup_ramp_reads_a_late_glitch(spec, tmp_path):
    measured = _startup_ramp(spec, tmp_path,
                             ".param tramp=10u glitch_height=0.05 glitch_at=31u")
    assert measured == pytest.approx(21.0 + 0.21 + 0.76 * 0.01, abs=0.05)


@pytest.mark.parametrize("params", (".param settle_final=0",
                                    ".param settle_final=1.14",
                                    ".param settle_final=1.31",
                                    ".param tail_height=0.03 tail_tau=100u"),
                         ids=("dead", "final_low", "final_high", "slow_tail"))
def test_startup_ramp_prints_the_window(spec, tmp_path, params):
    assert _startup_ramp(spec, tmp_path, ".param tramp=10u\n" + params) == WINDOW


def test_startup_ramp_fails_without_the_ramp_time(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError):
        _startup_ramp(spec, tmp_path, "")
    assert "Undefined parameter [tramp]" in (tmp_path / "run" / ngspice.ERRORS).read_text()


# ============================================================================
# mc
# ============================================================================

def test_mc_reads_vref_at_the_corner_temperature(spec, tmp_path):
    result = _bench(spec, tmp_path, "mc", "brokaw_drift.sp", ".param drift_tc=40e-6",
                    temp=125, expect=("vref",))
    assert result.value("vref") == pytest.approx(1.225 * (1 + 40e-6 * 98), rel=1e-6)


def test_mc_prints_the_zero_of_a_sample_still_settling(spec, tmp_path):
    # 0.1 V on a 30 us lag still moves by 15 mV between 20 us and 30 us
    result = _bench(spec, tmp_path, "mc", "brokaw_settle.sp",
                    ".param settle_on=-1 tail_height=0.1 tail_tau=30u", expect=("vref",))
    assert result.value("vref") == 0


def test_mc_reads_a_sample_that_settled_in_time(spec, tmp_path):
    # 0.1 V on a 3 us lag moves by 0.12 mV after 20 us and ends 5 uV short
    result = _bench(spec, tmp_path, "mc", "brokaw_settle.sp",
                    ".param settle_on=-1 tail_height=0.1 tail_tau=3u", expect=("vref",))
    assert result.value("vref") == pytest.approx(1.2, abs=1e-5)


def test_mc_prints_the_zero_of_a_dead_sample(spec, tmp_path):
    result = _bench(spec, tmp_path, "mc", "brokaw_drift.sp", ".param drift_v27=0",
                    expect=("vref",))
    assert result.value("vref") == 0


# ============================================================================
# op
# ============================================================================

def _op(spec, tmp_path, params, cell="brokaw_op.sp", dvbe=DVBE):
    result = _bench(spec, tmp_path, "op", cell, params, dvbe=dvbe,
                    expect=("vce_max", "dvbe_error_pct"))
    return result.value("vce_max"), result.value("dvbe_error_pct")


@pytest.mark.parametrize("qa, qb", ((0.9, 0.7), (0.7, 0.9)))
def test_op_picks_the_larger_vce_in_both_orders(spec, tmp_path, qa, qb):
    vce, _ = _op(spec, tmp_path, f".param op_ea=0.6 op_eb=0.65 "
                                 f"op_ca={0.6 + qa} op_cb={0.65 + qb}")
    assert vce == pytest.approx(max(qa, qb), abs=1e-9)


def test_op_vce_just_past_the_limit(spec, tmp_path):
    vce, _ = _op(spec, tmp_path, ".param op_ea=0.6 op_ca=2.15 op_eb=0.65 op_cb=1.25")
    assert vce == pytest.approx(1.55, abs=1e-9)
    assert vce > _limit("op.vce_max", "max")


@pytest.mark.parametrize("offset", (0.03, -0.03, 0.021))
def test_op_reads_a_known_dvbe_offset(spec, tmp_path, offset):
    eb = 0.6 + DVBE * (1 + offset)
    _, error = _op(spec, tmp_path, f".param op_ea=0.6 op_eb={eb:.9g}")
    assert error == pytest.approx(100 * abs(offset), abs=1e-5)
    assert error > _limit("op.dvbe_error_pct", "max")


def test_op_of_a_dead_cell_fails_both_rows(spec, tmp_path):
    vce, error = _op(spec, tmp_path, ".param op_vref=0")
    assert vce == 10
    assert error == 100


def _op_settle_cell():
    # Settle stand-in with the op stand-in's HBT terminals
    terminals = "VCA CA VSS 1.25\nVEA EA VSS 0.6\nVCB CB VSS 1.25\nVEB EB VSS 0.655\n"
    return (CASES / "brokaw_settle.sp").read_text().replace(".ends brokaw",
                                                             terminals + ".ends brokaw")


def test_op_reads_a_power_up_that_settled(spec, tmp_path):
    vce, error = _op(spec, tmp_path, "", cell=_op_settle_cell())
    assert vce == pytest.approx(0.65, abs=1e-9)
    assert error == pytest.approx(100 * abs(0.055 - DVBE) / DVBE, abs=1e-6)


def test_op_power_up_still_moving_fails_both_rows(spec, tmp_path):
    vce, error = _op(spec, tmp_path, SLOW_TAIL, cell=_op_settle_cell())
    assert vce == 10
    assert error == 100


def test_op_fails_without_the_equation(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="core_dvbe.inc"):
        _op(spec, tmp_path, "", dvbe=None)


def test_op_fails_without_an_inner_net(spec, tmp_path):
    cell = (CASES / "brokaw_op.sp").read_text().replace("VCB CB VSS", "VCB CB_MOVED VSS")
    with pytest.raises(ngspice.NgspiceError, match="xdut.cb"):
        _op(spec, tmp_path, "", cell=cell)


# ============================================================================
# trim
# ============================================================================

def _trim(spec, tmp_path, params):
    result = _bench(spec, tmp_path, "trim", "brokaw_drift.sp", params,
                    expect=("drift_ppm", "best_code"))
    return result.value("drift_ppm"), result.value("best_code")


@pytest.mark.parametrize("centre, code", ((5.3, 5), (-0.4, 0), (15.4, 15), (10.6, 11)))
def test_trim_picks_the_least_drift(spec, tmp_path, centre, code):
    # 10 ppm/C for each code away from the centre
    drift, best = _trim(spec, tmp_path, f".param drift_step=10e-6 drift_centre={centre}")
    assert best == code
    assert drift == pytest.approx(10 * abs(code - centre), rel=1e-4)


def test_trim_skips_codes_whose_vref_leaves_the_window(spec, tmp_path):
    # 30 mV a code: code 5 sits at 1.135 V, code 6 at 1.165 V
    drift, best = _trim(spec, tmp_path, ".param drift_step=10e-6 drift_centre=5.3 "
                                         "drift_vstep=0.03")
    assert best == 6
    assert drift == pytest.approx(7.0, rel=1e-4)


def test_trim_just_past_the_limit(spec, tmp_path):
    drift, _ = _trim(spec, tmp_path, ".param drift_tc=20.5e-6")
    assert drift == pytest.approx(20.5, rel=1e-4)
    assert drift > _limit("trim.drift_ppm", "max")


def test_trim_of_a_dead_cell_fails(spec, tmp_path):
    drift, best = _trim(spec, tmp_path, ".param drift_v27=0")
    assert drift == 1000
    assert best == -1


# ============================================================================
# line
# ============================================================================

@pytest.mark.parametrize("slope, change", ((2e-3, 1.2), (-5.1e-3, 3.06), (4.9e-3, 2.94)))
def test_line_reads_a_known_slope(spec, tmp_path, slope, change):
    result = _bench(spec, tmp_path, "line", "brokaw_line.sp", f".param line_slope={slope}",
                    expect=("dvref_mv",))
    measured = result.value("dvref_mv")
    assert measured == pytest.approx(change, rel=1e-4)
    assert (measured > _limit("line.dvref_mv", "max")) == (change > 3)


def test_line_of_a_dead_cell_fails(spec, tmp_path):
    result = _bench(spec, tmp_path, "line", "brokaw_line.sp", ".param line_vref=0",
                    expect=("dvref_mv",))
    assert result.value("dvref_mv") == 1000


@pytest.mark.parametrize("change, expected", ((0.95e-3, 0), (1.05e-3, 1000)),
                         ids=("inside", "past"))
def test_line_settled_check_either_side_of_1_mv(spec, tmp_path, change, expected):
    # VREF of the settle stand-in ignores VDD, so a settled cell reads 0 mV
    result = _bench(spec, tmp_path, "line", "brokaw_settle.sp",
                    f".param tail_height={_tail_height(change):.9g} tail_tau=100u",
                    expect=("dvref_mv",))
    assert result.value("dvref_mv") == pytest.approx(expected, abs=1e-6)


def test_line_power_up_still_moving_fails(spec, tmp_path):
    result = _bench(spec, tmp_path, "line", "brokaw_settle.sp", SLOW_TAIL,
                    expect=("dvref_mv",))
    assert result.value("dvref_mv") == 1000


def test_line_fails_without_the_cell(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        _bench(spec, tmp_path, "line", "* no cell here\n", expect=("dvref_mv",))


def test_the_configuration_includes_the_equation_value_of_the_build():
    # core_dvbe and op read dvbe_equation, which the sizing writes into
    # BUILD/brokaw, from the include of the sign-off configuration
    config = tomllib.loads(CONFIG.read_text())
    assert config["spice"]["include"] == ["$build/brokaw/core_dvbe.inc"]
    assert config["vars"]["build"] == "build"
    for bench in ("core_dvbe", "op"):
        text = (BENCHES / f"{bench}.sp").read_text()
        assert "dvbe_equation" in text and ".include" not in text
