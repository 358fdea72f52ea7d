# ----------------------------------------------------------------------------
# test_mcreport.py   Monte Carlo report of mc.vref against the budget
# ----------------------------------------------------------------------------

import json
import math
import pathlib
import subprocess

import pytest

from pocogap import budget, cli, kit, mcreport, ngspice

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = pathlib.Path("tests") / "cases"
CONFIG = CASES / "mc_config.toml"
VALUES = ROOT / CASES / "mc_values.csv"
REVERSED = ROOT / CASES / "mc_values_reversed.csv"
FIGURES = ROOT / CASES / "mc_figures.json"
MIDDLE = ROOT / CASES / "mc_values_middle.csv"

# Samples of mc_values.csv, their mean and sigma worked out once
KNOWN = {
    "tt":      (27.0, 5, 1.24, math.sqrt(0.004 / 4), 1.20, 1.28),
    "ss_cold": (-40.0, 3, 1.23, 0.02, 1.21, 1.25),
    "ff_hot":  (125.0, 2, 1.2, math.sqrt(0.02), 1.1, 1.3),
}


def _read(path=VALUES):
    corners, rows = mcreport.read_config(CONFIG, ROOT)
    return mcreport.read_values(path, corners, rows)


def _edited(tmp_path, old, new, source=VALUES, count=1):
    text = source.read_text()
    assert old in text
    path = tmp_path / source.name
    path.write_text(text.replace(old, new, count))
    return path


def _run(tmp_path, values=VALUES, figures=FIGURES, config=CONFIG):
    return cli.main(["mc-report", "--values", str(values), "--config", str(config),
                     "--figures", str(figures), "--plots", str(tmp_path / "plots"),
                     "--root", str(ROOT)])


# ============================================================================
# Configuration and values
# ============================================================================

def test_config_rows_and_corners():
    corners, rows = mcreport.read_config(CONFIG, ROOT)
    assert corners == {"tt": 27.0, "ss_cold": -40.0, "ff_hot": 125.0, "sf_cold": -40.0}
    assert rows == ("mc_samples", "mc_spread")


@pytest.mark.parametrize("path", [VALUES, REVERSED])
def test_known_mean_and_sigma_in_both_orders(path):
    corners = {corner.name: corner for corner in _read(path)}
    assert list(corners) == ["tt", "ss_cold", "ff_hot"]
    for name, (temp, count, mean, sigma, least, greatest) in KNOWN.items():
        corner = corners[name]
        assert corner.temp == temp
        assert corner.count == count
        assert corner.mean == pytest.approx(mean, rel=1e-12)
        assert corner.sigma == pytest.approx(sigma, rel=1e-9)
        assert corner.spread == pytest.approx(sigma / mean, rel=1e-9)
        assert (min(corner.values), max(corner.values)) == (least, greatest)
        assert corner.netlist == "schematic"


def test_sign_off_statistic_agrees():
    corners = {corner.name: corner for corner in _read()}
    assert mcreport.compare(corners["tt"]) == ["sigma/mean agrees"]
    assert mcreport.compare(corners["ff_hot"]) == []


def test_sign_off_statistic_that_differs_fails(tmp_path):
    path = _edited(tmp_path, "0.025502239194906306", "0.0255")
    corners = {corner.name: corner for corner in _read(path)}
    with pytest.raises(mcreport.ReportError, match="the sign-off gives sigma/mean 0.0255"):
        mcreport.compare(corners["tt"])


# tt of mc_values.csv with its statistic printed just inside and just past 1e-6
@pytest.mark.parametrize("statistic", ["mean", "sigma", "sigma/mean"])
@pytest.mark.parametrize("offset, agrees", [
    (-0.9e-6, True), (0.9e-6, True), (-1.1e-6, False), (1.1e-6, False)])
def test_sign_off_statistic_just_either_side_of_the_tolerance(tmp_path, statistic, offset, agrees):
    tt = {corner.name: corner for corner in _read()}["tt"]
    found = {"mean": tt.mean, "sigma": tt.sigma, "sigma/mean": tt.spread}[statistic]
    path = _edited(tmp_path, '"tt, sigma/mean of 5 samples",0.025502239194906306',
                   f'"tt, {statistic} of 5 samples",{found * (1 + offset)!r}')
    corner = {corner.name: corner for corner in _read(path)}["tt"]
    if agrees:
        assert mcreport.compare(corner) == [f"{statistic} agrees"]
    else:
        with pytest.raises(mcreport.ReportError, match=f"the sign-off gives {statistic} "):
            mcreport.compare(corner)


def test_statistic_of_other_sample_count_not_compared(tmp_path):
    path = _edited(tmp_path, "tt, sigma/mean of 5 samples", "tt, sigma/mean of 40 samples")
    corners = {corner.name: corner for corner in _read(path)}
    assert mcreport.compare(corners["tt"]) == ["sigma/mean of 40 samples not compared"]


@pytest.mark.parametrize("old, new, message", [
    ("ff_hot sample 2,1.3,", "ff_hot sample 2,1.3x,", "'1.3x' is not a number"),
    ("ff_hot sample 2,1.3,", "ff_hot sample 2,nan,", "value is nan"),
    ("ff_hot sample 2,1.3,", "ff_hot sample 2,,", "'' is not a number"),
    ("tt sample 3,", "tt sampel 3,", "cannot read the place 'tt sampel 3'"),
    ("tt sample 3,", "nokit sample 3,", "corner nokit is not in the configuration"),
    ("tt sample 3,1.24,V,schematic", "tt sample 3,1.24,V", "not 5 fields"),
    ("tt sample 3,1.24,V,schematic", "tt sample 3,1.24,V,schematic,x", "not 5 fields"),
    ("tt sample 3,1.24,", "tt sample 2,1.24,", "tt sample 2 appears twice"),
    ("ff_hot sample 2,1.3,V,schematic", "ff_hot sample 2,1.3,V,extracted", "mixes the netlists"),
    ("mc_samples,ff_hot sample 2,1.3,V,schematic\n", "", "ff_hot has 1 sample, fewer than 2"),
    ("row,where,value,unit,netlist", "row,where,value,unit,net", "no column netlist"),
    ("row,where,value,unit,netlist", "row,place,value,unit,netlist", "no column where"),
])
def test_garbled_values_fail(tmp_path, old, new, message):
    with pytest.raises(mcreport.ReportError, match=message):
        _read(_edited(tmp_path, old, new))


def test_equal_sample_from_two_rows_read_once(tmp_path):
    path = _edited(tmp_path, "mc_samples,tt sample 1,1.20,V,schematic\n",
                   "mc_samples,tt sample 1,1.20,V,schematic\nmc_spread,tt sample 1,1.20,V,schematic\n")
    assert {corner.name: corner.count for corner in _read(path)}["tt"] == 5


def test_no_mc_rows_fail(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nvref_27,tt,1.225,V,schematic\n")
    with pytest.raises(mcreport.ReportError, match="no rows of figure mc.vref"):
        _read(path)


def test_statistics_only_fail(tmp_path):
    lines = [line for line in VALUES.read_text().splitlines() if "sample " not in line]
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(mcreport.ReportError, match="only statistics of rows of figure mc.vref"):
        _read(path)


def test_empty_and_missing_values_fail(tmp_path):
    empty = tmp_path / "empty.csv"
    empty.write_text("")
    with pytest.raises(mcreport.ReportError, match="no column row, where, value, netlist"):
        _read(empty)
    with pytest.raises(mcreport.ReportError, match="cannot read"):
        _read(tmp_path / "absent.csv")


def test_dead_output_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "mc_samples,tt sample 1,0.001,V,schematic\n"
                    "mc_samples,tt sample 2,-0.002,V,schematic\n")
    with pytest.raises(mcreport.ReportError, match="mean VREF at tt"):
        _read(path)


@pytest.mark.parametrize("text, message", [
    ("include = 'tests/cases/absent.toml'\n", "cannot read"),
    ("[[corner]\n", "malformed TOML"),
    ("[[corner]]\nname = 'tt'\n[[spec]]\nname = 'x'\nfigure = 'mc.vref'\n", "lacks a name or a temperature"),
    ("[[corner]]\nname = 'tt'\ntemp = 27\n", "no \\[\\[spec\\]\\] row has the figure mc.vref"),
    ("[[spec]]\nname = 'x'\nfigure = 'mc.vref'\n", "no \\[\\[corner\\]\\] entries"),
])
def test_garbled_config_fails(tmp_path, text, message):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(mcreport.ReportError, match=message):
        mcreport.read_config(path, ROOT)


# ============================================================================
# Budget inputs
# ============================================================================

def test_analytic_column_is_the_budget_at_each_corner_temperature():
    # Kit figures as the installed kit gives them, design figures of the case
    unit_sigma = kit.read_rppd(mcreport.kit_root("ihp-sg13g2")).sigma(2.2e-6, 46.31e-6)
    inputs = budget.Inputs(
        nf=1.018, area_sigma=0.1, gain=8.0, ratio=8, qa_count=32, vb=1.04,
        unit_sigma=unit_sigma, r1_units=4, r2_units=16, ra_units=8, rb_units=47,
        a_vt=4.5e-9, a_beta=4e-9, sigma_w=3e-9, sigma_l=3e-9,
        mirror_w=13e-6, mirror_l=13e-6, gm_over_id=2 / 0.6)
    found = mcreport.budget_inputs(mcreport.read_figures(FIGURES))
    for field in budget.Inputs.__dataclass_fields__:
        assert getattr(found, field) == pytest.approx(getattr(inputs, field), rel=1e-9)

    corners = _read()
    budgets = [budget.spread(found, corner.temp) for corner in corners]
    text = mcreport.table(corners, budgets)
    for corner in corners:
        total = budget.spread(inputs, KNOWN[corner.name][0]).total
        row = next(line for line in text.splitlines() if line.startswith(f"| {corner.name} | "))
        assert f"| {100 * total:.3f} % | {corner.spread / total:.3f} |" in row
    assert budget.spread(inputs, 125.0).total > budget.spread(inputs, -40.0).total


@pytest.mark.parametrize("edit, message", [
    (("\"vb\": 1.04", "\"vb\": \"1.04\""), "figure vb = '1.04' is not a number"),
    (("\"vb\": 1.04", "\"vb\": true"), "figure vb = True is not a number"),
    (("\"mirror_vov\": 0.6", "\"mirror_v\": 0.6"), "no figure mirror_vov"),
    (("\"kit\": \"ihp-sg13g2\"", "\"kit\": 3"), "kit 3 is not a name"),
    (("\"qa_count\": 32", "\"qa_count\": 32,,"), "garbled JSON"),
])
def test_garbled_figures_fail(tmp_path, edit, message):
    with pytest.raises(mcreport.ReportError, match=message):
        mcreport.read_figures(_edited(tmp_path, *edit, source=FIGURES))


def test_missing_figures_fail(tmp_path):
    with pytest.raises(mcreport.ReportError, match="cannot read"):
        mcreport.read_figures(tmp_path / "absent.json")


@pytest.mark.parametrize("name, value, message", [
    ("unit_w", 0, "unit_w = 0 must be positive"),
    ("mirror_vov", -0.6, "mirror_vov = -0.6 must be positive"),
])
def test_figure_that_is_not_positive_fails(name, value, message):
    figures = mcreport.read_figures(FIGURES)
    figures[name] = value
    with pytest.raises(mcreport.ReportError, match=message):
        mcreport.budget_inputs(figures)


def test_wrong_kit_fails():
    figures = dict(mcreport.read_figures(FIGURES), kit="nokit")
    with pytest.raises(kit.KitError, match="kit 'nokit' is not installed"):
        mcreport.budget_inputs(figures)


# ============================================================================
# Command
# ============================================================================

def test_command_prints_the_table_and_draws_one_histogram_per_corner(tmp_path, capsys):
    assert _run(tmp_path) == 0
    out = capsys.readouterr().out
    assert "| tt | 27 C | schematic | 5 | 1.24000 V | 31.623 mV | 1.20000 V | 1.28000 V " \
           "| 2.550 % | 7.651 % |" in out
    assert "| ff_hot | 125 C | schematic | 2 | 1.20000 V | 141.421 mV |" in out
    assert "sf_cold" not in out
    for name in ("tt", "ss_cold", "ff_hot"):
        path = tmp_path / "plots" / f"mc_vref_{name}.png"
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert sorted(path.name for path in (tmp_path / "plots").iterdir()) == \
        ["mc_vref_ff_hot.png", "mc_vref_ss_cold.png", "mc_vref_tt.png"]


def _column(out, name, heading):
    lines = out.splitlines()
    header = next(line for line in lines if line.startswith("| Corner | Temp |"))
    index = [cell.strip() for cell in header.split("|")].index(heading)
    row = next(line for line in lines if line.startswith(f"| {name} | "))
    return row.split("|")[index].strip()


# Least and greatest of mc_values_middle.csv sit at samples 2 and 4 of tt, and
# at samples 4 and 2 of ss_cold.
@pytest.mark.parametrize("order", ["as written", "reversed"])
def test_command_prints_least_and_greatest_of_middle_samples(tmp_path, capsys, order):
    path = MIDDLE
    if order == "reversed":
        header, *records = MIDDLE.read_text().splitlines()
        path = tmp_path / MIDDLE.name
        path.write_text("\n".join([header, *reversed(records)]) + "\n")
    assert _run(tmp_path, values=path) == 0
    out = capsys.readouterr().out
    for name, least, greatest in (("tt", "1.20000 V", "1.28000 V"),
                                  ("ss_cold", "1.18000 V", "1.26000 V")):
        assert _column(out, name, "Least") == least
        assert _column(out, name, "Greatest") == greatest
    assert _column(out, "tt", "Mean") == "1.24000 V"
    assert _column(out, "ss_cold", "Mean") == "1.22000 V"


def test_command_runs_no_simulation(tmp_path, monkeypatch):
    def refuse(*arguments, **keywords):
        raise AssertionError("mc-report started a process")

    monkeypatch.setattr(subprocess, "Popen", refuse)
    monkeypatch.setattr(subprocess, "run", refuse)
    monkeypatch.setattr(ngspice, "run", refuse)
    assert _run(tmp_path) == 0


@pytest.mark.parametrize("kind, name", [
    ("values", "absent.csv"),
    ("figures", "absent.json"),
    ("config", "absent.toml"),
])
def test_command_fails_on_a_missing_file(tmp_path, capsys, kind, name):
    paths = {"values": VALUES, "figures": FIGURES, "config": CONFIG}
    paths[kind] = tmp_path / name
    assert _run(tmp_path, **paths) == 1
    error = capsys.readouterr().err
    assert error.startswith("pocogap: ") and f"{name}: cannot read" in error
    assert not (tmp_path / "plots").exists()


def test_command_fails_on_a_bad_budget_input(tmp_path, capsys):
    figures = json.loads(FIGURES.read_text())
    figures["vb"] = 0
    path = tmp_path / "figures.json"
    path.write_text(json.dumps(figures))
    assert _run(tmp_path, figures=path) == 1
    assert "budget input vb = 0 must be positive" in capsys.readouterr().err
