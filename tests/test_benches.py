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

# Inner nets of brokaw that benches/nodeset_take.inc reads
NAMED_NETS = ("XA", "XB", "VC", "CA", "CB", "B", "NB", "EA", "EB", "SX", "CZ", "ENB")

VDD       = 3.3
WINDOW    = 40.0          # us, printed for every failed start-up
SETTLE_ON = 2.8           # V on EN or VDD at which the settle stand-in starts
EN_RISE   = 10e-9         # s, EN edge of startup_en
DVBE      = 0.0547527     # V, equation value given to the op bench

# Settle stand-in whose 30 mV tail on a 100 us lag is 22 mV short at the
# end of a 30 us power-up
SLOW_TAIL = ".param tail_height=0.03 tail_tau=100u"


def _limit(figure, key, path=LIMITS):
    # a row of the locked table, or of the sign-off configuration's own
    rows = tomllib.loads(path.read_text())["spec"]
    return next(row[key] for row in rows if row["figure"] == figure)


def _named_nets(cell, nets):
    # Each named net as a 1 Gohm resistor to VSS, for a bench that takes its
    # node set from a power-up
    resistors = "".join(f"RNAMED_{net} {net} VSS 1g\n" for net in nets)
    return cell.replace(".ends brokaw", resistors + ".ends brokaw")


def _bench(spec, folder, bench, cell, params="", temp=27, dvbe=DVBE, expect=(),
           nets=NAMED_NETS, deck=None, options=""):
    # The deck as signoff runs it: typical models, corner, the equation value
    # that the configuration includes from the build folder, cell, then the
    # bench, with $ROOT resolved to the test's folder except for the benches'
    # own include files
    folder.mkdir(parents=True, exist_ok=True)
    include = folder / "build" / "brokaw" / "core_dvbe.inc"
    equation = f".include {include}"
    if dvbe is not None:
        include.parent.mkdir(parents=True, exist_ok=True)
        include.write_text(f".param dvbe_equation={dvbe:.9g}\n")
    lines = (deck or BENCHES / f"{bench}.sp").read_text().splitlines()
    models = kit.model_dir(spec.kit_root)
    cell_text = cell if "\n" in cell else (CASES / cell).read_text()
    if "nodeset_take.inc" in "\n".join(lines):
        cell_text = _named_nets(cell_text, nets)
    deck = "\n".join([lines[0],
                      *(f".lib {models / library} {section}" for library, section in TYPICAL),
                      f".temp {temp}",
                      f".param vdd={VDD}",
                      f".option seed=1 {options}",
                      equation,
                      cell_text,
                      params,
                      "\n".join(lines[1:]).replace("$ROOT/benches", str(BENCHES))
                                           .replace("$ROOT", str(folder)),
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


def test_supply_reads_the_operating_point_not_the_power_up(spec, tmp_path):
    # On a 100 us lag the power-up ends at a quarter of the enabled current
    on, off = _supply(spec, tmp_path, ".param supply_tau=100u")
    assert on == pytest.approx(12.0, rel=1e-6)
    assert off == pytest.approx(30.0, rel=1e-3)


@pytest.mark.parametrize("vref, alive", ((1.149, False), (1.151, True),
                                         (1.299, True), (1.301, False)))
def test_supply_judges_vref_against_its_window(spec, tmp_path, vref, alive):
    on, off = _supply(spec, tmp_path, f".param supply_vref={vref}")
    assert (on, off) == ((pytest.approx(12.0), pytest.approx(30.0)) if alive else (1000, 1e6))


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


@pytest.mark.parametrize("ctop", (20e-12, 80e-12))
def test_psrr_reads_the_divider_at_10_khz(spec, tmp_path, ctop):
    # Upper leg 199 kohm || ctop, lower leg 1 kohm || 2 pF, at 10 kHz
    omega = 2 * math.pi * 10e3
    upper = 1 / (1 / 199e3 + 1j * omega * ctop)
    lower = 1 / (1 / 1e3 + 1j * omega * 2e-12)
    expected = -20 * math.log10(abs(lower / (upper + lower)))
    result = _bench(spec, tmp_path, "psrr", "brokaw_psrr.sp", f".param psrr_ctop={ctop}",
                    expect=("psrr_10k_db",))
    assert result.value("psrr_10k_db") == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("vref", (0, 1.149, 1.301))
def test_psrr_of_a_dead_cell_or_another_state_fails(spec, tmp_path, vref):
    result = _bench(spec, tmp_path, "psrr", "brokaw_psrr.sp", f".param psrr_vref={vref}",
                    expect=("psrr_10k_db",))
    assert result.value("psrr_10k_db") == 0


def test_psrr_fails_without_the_cell(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="unknown subckt"):
        _bench(spec, tmp_path, "psrr", "* no cell here\n", expect=("psrr_10k_db",))


# ============================================================================
# startup_en
# ============================================================================

def _startup_en(spec, tmp_path, params="", cell="brokaw_settle.sp", peak=False):
    result = _bench(spec, tmp_path, "startup_en", cell, params,
                    expect=("t_settle_us", "vref_peak"))
    if peak:
        return result.value("t_settle_us"), result.value("vref_peak")
    return result.value("t_settle_us")


def _rc_settle_us(tau):
    # The stand-in starts when EN passes SETTLE_ON on its 10 ns rise
    return (SETTLE_ON / VDD * EN_RISE + tau * math.log(100)) * 1e6


@pytest.mark.parametrize("tau", (1e-6, 2.1e-6, 2.2e-6))
def test_startup_en_reads_an_rc_step(spec, tmp_path, tau):
    measured = _startup_en(spec, tmp_path, f".param settle_tau={tau}")
    assert measured == pytest.approx(_rc_settle_us(tau), abs=0.025)
    assert (measured > _limit("startup_en.t_settle_us", "max")) == (tau > 2.15e-6)


def test_startup_en_reads_a_late_glitch_and_its_peak(spec, tmp_path):
    # 50 mV pulse 20 us after the edge at 1 us, 200 ns wide with 10 ns edges;
    # the band is 12 mV, crossed on the fall 7.6 ns after it starts
    measured, peak = _startup_en(spec, tmp_path, ".param glitch_height=0.05 glitch_at=21u",
                                 peak=True)
    assert measured == pytest.approx(20.0 + 0.21 + 0.76 * 0.01, abs=0.025)
    assert peak == pytest.approx(1.25, abs=1e-6)


def test_startup_en_peak_of_a_plain_step_is_its_final(spec, tmp_path):
    _, peak = _startup_en(spec, tmp_path, "", peak=True)
    assert peak == pytest.approx(1.2, abs=1e-4)


def test_startup_en_judges_a_cell_that_ignores_en_from_its_operating_point(spec, tmp_path):
    # The short transient with EN low ends in the enabled state, so the
    # operating point before the edge is the enabled one
    assert _startup_en(spec, tmp_path, ".param settle_en_ignored=1 settle_tau=5u") == WINDOW


@pytest.mark.xfail(strict=True, reason="listed miss: a disabled operating point that does "
                   "not converge voids the run with an ngspice error, where the bench "
                   "should print its window")
def test_startup_en_prints_the_window_when_the_disabled_state_has_no_operating_point(
        spec, tmp_path):
    # With EN low, NOSOL has no DC solution: it is driven to 2 V below 1 V and
    # to zero above it
    cell = (CASES / "brokaw_settle.sp").read_text().replace(
        ".ends brokaw", "BNOSOL NOSOL VSS V = (v(EN) > 1.65) ? 0 : ((v(NOSOL) > 1) ? 0 : 2)\n"
        ".ends brokaw")
    assert _startup_en(spec, tmp_path, "", cell=cell) == WINDOW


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


@pytest.mark.parametrize("settle", (9.9, 10.1), ids=("inside", "past"))
def test_startup_ramp_either_side_of_the_limit(spec, tmp_path, settle):
    # Lag of the stand-in that ends settle us after the end of the 10 us ramp
    tau = (settle * 1e-6 + 10e-6 - 10e-6 * SETTLE_ON / VDD) / math.log(100)
    measured = _startup_ramp(spec, tmp_path, f".param tramp=10u settle_tau={tau:.6g}")
    assert measured == pytest.approx(settle, abs=0.05)
    assert (measured > _limit("startup_ramp.t_settle_us", "max")) == (settle > 10)


@pytest.mark.parametrize("change", (0.95e-3, 1.05e-3), ids=("settled", "moving"))
def test_startup_ramp_power_up_either_side_of_1_mv(spec, tmp_path, change):
    # Tail on a 100 us lag that moves by change volts from 40 us to 60 us of
    # the power-up at full VDD
    height = change / (math.exp(-0.4) - math.exp(-0.6))
    measured = _startup_ramp(spec, tmp_path,
                             f".param tramp=10u tail_height={height:.6g} tail_tau=100u")
    assert (measured == WINDOW) == (change > 1e-3)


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


def test_mc_reads_the_operating_point_of_a_sample_still_settling(spec, tmp_path):
    # 0.1 V on a 100 us lag is 74 mV short at the end of the power-up
    result = _bench(spec, tmp_path, "mc", "brokaw_settle.sp",
                    ".param settle_on=-1 tail_height=0.1 tail_tau=100u", expect=("vref",))
    assert result.value("vref") == pytest.approx(1.2, abs=1e-9)


@pytest.mark.parametrize("height, expected", ((0.2565, 1.2), (0.2835, 0)),
                         ids=("inside", "past"))
def test_mc_runs_newton_only_after_a_power_up_that_started(spec, tmp_path, height, expected):
    # On a 100 us lag the power-up ends at 1.2 V less 0.741 of the tail,
    # 1.01 V and 0.99 V, either side of the 1.0 V gate of op_powerup.inc
    result = _bench(spec, tmp_path, "mc", "brokaw_settle.sp",
                    f".param settle_on=-1 tail_height={height} tail_tau=100u", expect=("vref",))
    assert result.value("vref") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("vref, expected", ((1.149, 0), (1.151, 1.151), (1.299, 1.299),
                                            (1.301, 0)))
def test_mc_judges_vref_against_its_window(spec, tmp_path, vref, expected):
    result = _bench(spec, tmp_path, "mc", "brokaw_drift.sp", f".param drift_v27={vref}",
                    expect=("vref",))
    assert result.value("vref") == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("kick, expected", ((1, 1.225), (0, 0)), ids=("started", "dead"))
def test_mc_follows_the_power_up_into_its_state(spec, tmp_path, kick, expected):
    # Newton from zero finds the dead state of the bistable stand-in
    result = _bench(spec, tmp_path, "mc", "brokaw_bistable.sp",
                    f".param bistable_kick={kick}", expect=("vref",))
    assert result.value("vref") == pytest.approx(expected, abs=1e-9)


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


def test_op_reads_the_operating_point_not_the_power_up(spec, tmp_path):
    # The 30 mV tail on a 100 us lag is 22 mV short at the end of the power-up
    vce, error = _op(spec, tmp_path, SLOW_TAIL, cell=_op_settle_cell())
    assert vce == pytest.approx(0.65, abs=1e-9)
    assert error == pytest.approx(100 * abs(0.055 - DVBE) / DVBE, abs=1e-6)


@pytest.mark.parametrize("kick", (1, 0), ids=("started", "dead"))
def test_op_follows_the_power_up_into_its_state(spec, tmp_path, kick):
    # Newton from zero finds the dead state of the bistable stand-in, so the
    # live figures come only through the node set of the power-up
    vce, error = _op(spec, tmp_path, f".param bistable_kick={kick}",
                     cell="brokaw_bistable.sp")
    if kick:
        assert vce == pytest.approx(0.65, abs=1e-9)
        assert error == pytest.approx(100 * abs(0.055 - DVBE) / DVBE, abs=1e-6)
    else:
        assert (vce, error) == (10, 100)


@pytest.mark.parametrize("vref, alive", ((1.149, False), (1.151, True),
                                         (1.299, True), (1.301, False)))
def test_op_judges_vref_against_its_window(spec, tmp_path, vref, alive):
    vce, _ = _op(spec, tmp_path, f".param op_vref={vref}")
    assert vce == (pytest.approx(0.65, abs=1e-9) if alive else 10)


def test_op_fails_without_the_equation(spec, tmp_path):
    with pytest.raises(ngspice.NgspiceError, match="core_dvbe.inc"):
        _op(spec, tmp_path, "", dvbe=None)


def test_op_fails_without_an_inner_net(spec, tmp_path):
    cell = (CASES / "brokaw_op.sp").read_text().replace("VCB CB VSS", "VCB CB_MOVED VSS")
    nets = tuple(net for net in NAMED_NETS if net != "CB")
    with pytest.raises(ngspice.NgspiceError):
        _bench(spec, tmp_path, "op", cell, expect=("vce_max",), nets=nets)
    assert "non-existent node - xdut.cb" in (tmp_path / "run" / ngspice.ERRORS).read_text()


@pytest.mark.parametrize("bench, cell, missing",
                         (("op", "brokaw_op.sp", "SX"), ("op", "brokaw_op.sp", "ENB"),
                          ("trim", "brokaw_drift.sp", "VC"), ("trim", "brokaw_drift.sp", "ENB")))
def test_the_node_set_fails_without_a_named_net(spec, tmp_path, bench, cell, missing):
    nets = tuple(net for net in NAMED_NETS if net != missing)
    with pytest.raises(ngspice.NgspiceError):
        _bench(spec, tmp_path, bench, cell, nets=nets)
    errors = (tmp_path / "run" / ngspice.ERRORS).read_text()
    assert f"non-existent node - xdut.{missing.lower()}" in errors


# ============================================================================
# trim
# ============================================================================

def _trim(spec, tmp_path, params, cell="brokaw_drift.sp"):
    result = _bench(spec, tmp_path, "trim", cell, params, expect=("drift_ppm", "best_code"))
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


@pytest.mark.parametrize("kick", (1, 0), ids=("started", "dead"))
def test_trim_follows_the_power_up_into_its_state(spec, tmp_path, kick):
    # Newton from zero finds the dead state of the bistable stand-in, so the
    # live VREF, flat over temperature, comes only through the node set of
    # the power-up, and code 0 is the first with the least drift
    drift, best = _trim(spec, tmp_path, f".param bistable_kick={kick}",
                        cell="brokaw_bistable.sp")
    assert (drift, best) == ((pytest.approx(0, abs=1e-6), 0) if kick else (1000, -1))


def test_trim_powers_up_at_the_cold_end_of_its_sweeps(spec, tmp_path):
    result = _bench(spec, tmp_path, "trim", "brokaw_drift.sp", temp=125,
                    expect=("drift_ppm", "best_code"))
    assert result.temperatures == (-40.0,) + (125.0,) * 16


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


def test_line_reads_operating_points_not_power_ups(spec, tmp_path):
    # VREF of the settle stand-in ignores VDD, and its tail is still moving
    # at the end of the power-up
    result = _bench(spec, tmp_path, "line", "brokaw_settle.sp", SLOW_TAIL,
                    expect=("dvref_mv",))
    assert result.value("dvref_mv") == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("vref, slope, alive", ((1.166, 0.05, True), (1.164, 0.05, False),
                                                (1.284, 0.05, True), (1.286, 0.05, False)),
                         ids=("low_inside", "low_past", "high_inside", "high_past"))
def test_line_judges_vref_against_its_window_at_every_level(spec, tmp_path, vref, slope,
                                                             alive):
    # 50 mV/V over 0.3 V either side of nominal moves VREF by 15 mV
    result = _bench(spec, tmp_path, "line", "brokaw_line.sp",
                    f".param line_vref={vref} line_slope={slope}", expect=("dvref_mv",))
    assert result.value("dvref_mv") == (pytest.approx(30.0, rel=1e-6) if alive else 1000)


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
        assert "dvbe_equation" in text and "core_dvbe.inc" not in text


# ============================================================================
# Former transient forms
# ============================================================================

# Each bench that now reads an operating point is run once on the project's
# cell at tt beside its former power-up form. VREF and voltages must agree
# within 0.1%, currents within 1% and the rejection within 1 dB. The former
# supply figure is the last point of the power-up, which rings by about
# 2.5% on the schematic at tt (13.10 uA to 13.79 uA over its last 20 us),
# so the enabled current is held against the mean over those 20 us. The
# disabled current at tt is a few fA, below ngspice's abstol of 1 pA, so it
# is held within 1 pA.
CELL   = ROOT / "views" / "brokaw.spice"
FORMER = CASES / "former"

# bench: (figure, figure of the former form, relative tolerance or dB)
FORMS = {
    "op":     (("vce_max", "vce_max", 1e-3), ("dvbe", "dvbe", 1e-3)),
    "supply": (("idd_ua", "idd_window_ua", 1e-2), ("idd_off_na", "idd_off_na", "1 pA")),
    "line":   (("vref_low", "vref_low", 1e-3), ("vref_high", "vref_high", 1e-3)),
    "mc":     (("vref", "vref", 1e-3),),
    "psrr":   (("psrr_10k_db", "psrr_10k_db", "1 dB"),),
}


@pytest.mark.parametrize("bench", FORMS)
def test_operating_point_form_agrees_with_the_former_power_up(spec, tmp_path, bench):
    # The solver options of the sign-off configuration, which the stand-ins
    # do without because KLU refuses some of them (out of memory)
    cell = CELL.read_text()
    options = tomllib.loads(CONFIG.read_text())["spice"]["options"]
    former = _bench(spec, tmp_path / "former", bench, cell, deck=FORMER / f"{bench}.sp",
                    nets=(), options=options,
                    expect=tuple(old for _, old, _ in FORMS[bench]))
    present = _bench(spec, tmp_path / "present", bench, cell, nets=(), options=options,
                     expect=tuple(new for new, _, _ in FORMS[bench]))
    for new, old, tolerance in FORMS[bench]:
        if tolerance == "1 dB":
            assert present.value(new) == pytest.approx(former.value(old), abs=1.0), new
        elif tolerance == "1 pA":
            assert present.value(new) == pytest.approx(former.value(old), abs=1e-3), new
        else:
            assert present.value(new) == pytest.approx(former.value(old), rel=tolerance), new
