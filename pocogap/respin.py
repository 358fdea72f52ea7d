# ----------------------------------------------------------------------------
# respin.py   size to every predicted row, or refuse by row
# ----------------------------------------------------------------------------

import dataclasses
import json
import os
import pathlib

from pocogap import budget, design, kit, mcreport, ngspice, prediction, reference, sizing
from pocogap.sizing import SizingError, markdown_table

ROUNDS            = 6       # whole sizings, the first included
REALISATIONS      = 4       # other R2 realisations tried for drift
REALISATION_SPAN  = 0.3     # units either side of R2's target
DIVIDER_MOVES     = 2       # divider re-centrings for VREF
SUPPLY_AIM        = 0.98    # of the supply band, for the next branch current
JOBS_MAX          = 3

OUTPUTS = ("design.json", "mc_figures.json", "sizing.md", "core_dvbe.inc")
RECORD  = "prediction.json"

# Rows that the knobs serve, by figure
SPREAD = "mc.vref"
SUPPLY = "supply.idd_ua"
DRIFT  = "temp.drift_ppm"
VREF   = "temp.vref_27"
PAIR   = "core_dvbe.error_pct"


class Refusal(Exception):
    def __init__(self, message, state=None, attempts=()):
        super().__init__(message)
        self.state = state
        self.attempts = list(attempts)


def default_jobs():
    return max(1, min(JOBS_MAX, len(os.sched_getaffinity(0))))


# ============================================================================
# Bands that the sizing steps aim at
# ============================================================================

def spread_row(spec):
    rows = [row for row in spec.rows if row.figure == SPREAD and row.statistic == "sigma/mean"
            and not row.stretch]
    if not rows:
        raise SizingError("the specification has no sigma/mean row of mc.vref")
    return rows[0]


def spread_corner(spec):
    # the hottest corner of the spread row, where n VT is largest
    row = spread_row(spec)
    corners = [corner for corner in spec.corners if corner.name in row.corners]
    return max(corners, key=lambda corner: corner.temp)


def spread_target(spec):
    return prediction.band(spread_row(spec))[1]


def pair_tolerance(spec):
    row = spec.row("core_dvbe_error")
    return prediction.band(row)[1] / 100.0


def drift_band(spec):
    return prediction.band(spec.row("drift"))[1]


# ============================================================================
# Evidence of one sized cell
# ============================================================================

@dataclasses.dataclass(frozen=True)
class Round:
    spec: object            # with the branch current of this round
    result: object          # sizing.Sizing
    tuning: object          # reference.Tuning, after the knobs of the round
    description: dict       # unplaced
    figures: dict           # Monte Carlo budget inputs
    inputs: object          # budget.Inputs
    predictions: tuple


def _evidence(spec, result, tuning):
    description = design.describe(spec, result, reference.described(tuning, result))
    figures = reference.mc_figures(description)
    inputs = mcreport.budget_inputs(figures)
    miss = 100.0 * abs(result.dvbe - result.dvbe_simulated) / result.dvbe_simulated
    evidence = prediction.Evidence(
        sweeps=tuning.final, spread=lambda temp: budget.spread(inputs, temp).total,
        dvbe=result.dvbe, pair_error=miss, typical=spec.typical.name)
    return description, figures, inputs, prediction.predict(spec, evidence)


def _round(spec, result, tuning):
    description, figures, inputs, predictions = _evidence(spec, result, tuning)
    return Round(spec=spec, result=result, tuning=tuning, description=description,
                 figures=figures, inputs=inputs, predictions=predictions)


def _missed(predictions, figure):
    for entry in prediction.misses(predictions):
        if entry.row.figure == figure:
            return entry
    return None


# ============================================================================
# Knobs inside one round: R2's realisation and the divider
# ============================================================================

def _final(simulator, spec, point, label):
    sweeps = simulator([(f"{label}/{corner.name}", point, corner) for corner in spec.corners])
    return {sweep.corner: sweep for sweep in sweeps}


def _realisations(spec, state, simulator, attempts, label):
    # other realisations of R2 near its target, the nearest first
    tuning = state.tuning
    limit = spec.resistor.odd_units_max
    choices = [split for split in reference.r2_choices(tuning.r2_chosen,
                                                        spec.resistor.r2_units_max, limit,
                                                        REALISATION_SPAN)
               if split != tuning.r2][:REALISATIONS]
    best = state
    entry = _missed(state.predictions, DRIFT)
    for index, split in enumerate(choices):
        point = reference.realised_point(split, tuning.ra, tuning.rb)
        final = _final(simulator, spec, point, f"{label}/r2_{index + 1}")
        candidate = _round(spec, state.result, dataclasses.replace(tuning, r2=split,
                                                                   final=final))
        found = [each for each in candidate.predictions if each.row.figure == DRIFT][0]
        attempts.append({"knob": "r2_realisation", "from": rounded_units(tuning.r2_units),
                         "to": rounded_units(candidate.tuning.r2_units),
                         "reason": prediction.describe_miss(entry),
                         "result": f"{found.value:.2f} ppm/C at {found.corner}"})
        current = [each for each in best.predictions if each.row.figure == DRIFT][0]
        if prediction.margin(found.value, found.low, found.high) > \
                prediction.margin(current.value, current.low, current.high):
            best = candidate
        if found.inside:
            break
    return best


def _recentre_divider(spec, state, simulator, rppd, attempts, label):
    # move VREF at 27 C so that the corners sit in the middle of the band
    entry = [each for each in state.predictions if each.row.figure == VREF][0]
    values = [value for _, value in entry.values]
    low, high = entry.low, entry.high
    if low is None or high is None or max(values) - min(values) > high - low:
        return state
    tuning = state.tuning
    typical = tuning.final[tuning.typical]
    shift = (low + high) / 2.0 - (max(values) + min(values)) / 2.0
    vb = typical.vref_room / (1.0 + tuning.ra.units / tuning.rb.units)
    ratio = sizing.rounded((typical.vref_room + shift) / vb - 1.0)
    total = reference.divider_total(spec, state.result, rppd)
    ra, rb = reference.divider(ratio, total, spec.resistor.odd_units_max)
    if (ra, rb) == (tuning.ra, tuning.rb):
        return state
    point = reference.realised_point(tuning.r2, ra, rb)
    final = _final(simulator, spec, point, label)
    candidate = _round(spec, state.result, dataclasses.replace(
        tuning, ra=ra, rb=rb, ratio=ratio, corrected=None, final=final))
    found = [each for each in candidate.predictions if each.row.figure == VREF][0]
    attempts.append({"knob": "divider", "from": sizing.rounded(tuning.ra.units / tuning.rb.units),
                     "to": sizing.rounded(ra.units / rb.units),
                     "reason": prediction.describe_miss(entry),
                     "result": f"{found.value:.4f} V at {found.corner}"})
    return candidate


def rounded_units(units):
    return float(f"{units:.4f}")


# ============================================================================
# Rounds
# ============================================================================

def _next_count(spec, least):
    larger = [count for count in spec.core.qa_candidates if count > least]
    return min(larger) if larger else None


def _next_current(spec, history, entry):
    # history: (branch current, worst supply in uA) of every round so far
    aim = SUPPLY_AIM * entry.high
    current, supply = history[-1]
    if len(history) >= 2 and history[-2][0] != current:
        slope = (supply - history[-2][1]) / (current - history[-2][0])
    else:
        # the divider's current stays while the rest follows the branches
        fixed = 1e6 * spec.output.divider_current
        slope = (supply - fixed) / current
    if not slope > 0:
        return None
    return current - (supply - aim) / slope


def _after_move(attempt, error):
    # a later round that fails is refused by the row whose knob was moved
    return (f"{attempt['reason']}, and the sizing with {attempt['knob']} moved from "
            f"{attempt['from']:.4g} to {attempt['to']:.4g} failed: {error}")


def refuse(message, runs, state=None, attempts=()):
    return Refusal(f"{message}. The run folders lie in {sizing._relative(runs)}", state,
                   attempts)


def size(spec, build, jobs):
    build = pathlib.Path(build)
    runs = build / "runs"
    rppd = kit.read_rppd(spec.kit_root)
    attempts, supplies = [], []
    least = 1
    here = spec
    band = drift_band(spec)
    state = None
    for number in range(1, ROUNDS + 1):
        folder = runs if number == 1 else runs / f"round_{number}"

        # Steps 0 to 2 and 5, then 3, 6 and 4, then R2's realisation for
        # drift and the divider for VREF
        try:
            result = sizing.size(here, folder, spread_target(spec), pair_tolerance(spec), least)
            simulator = reference.Simulator(here, result, folder, jobs)
            tuning = reference.tune(here, result, simulator, rppd, band)
            state = _round(here, result, tuning)
            if _missed(state.predictions, DRIFT):
                state = _realisations(here, state, simulator, attempts, "step7")
            for move in range(DIVIDER_MOVES):
                if not _missed(state.predictions, VREF):
                    break
                state = _recentre_divider(here, state, simulator, rppd, attempts,
                                          f"step7/divider_{move + 1}")
        except sizing.CountError as error:
            row = spread_row(spec)
            raise refuse(f"{row.name} ({row.figure}): the HBT and R2/R1 terms alone reach "
                         f"sigma/mean {100 * error.best[1]:.3g}% at best (k = {error.best[0]}) "
                         f"at {spread_corner(spec).name}, past its band of "
                         f"{100 * error.target:.3g}% (limit max {100 * row.maximum:.4g}%)",
                         runs, state, attempts) from None
        except sizing.PairError as error:
            row = spec.row("core_dvbe_error")
            raise refuse(f"{row.name} ({row.figure}) predicted {error.miss:.3g} % at "
                         f"{spec.typical.name}, past its band of "
                         f"{100 * pair_tolerance(spec):.3g} % (limit max {row.maximum:g} %), "
                         f"because {error}", runs, state, attempts) from None
        except reference.SecondState as error:
            raise refuse(str(error), runs, state, attempts) from None
        except (SizingError, ngspice.NgspiceError, kit.KitError) as error:
            if number == 1:
                raise
            raise refuse(_after_move(attempts[-1], error), runs, state, attempts) from None

        missed = prediction.misses(state.predictions)
        if not missed:
            return state, attempts

        # k for spread, the branch current for supply, each a new round
        spread = _missed(state.predictions, SPREAD)
        supply = _missed(state.predictions, SUPPLY)
        if spread:
            count = _next_count(spec, result.qa_count)
            if count is None:
                raise refuse(f"{prediction.describe_miss(spread)}, at k = {result.qa_count}, "
                             f"the largest candidate", runs, state, attempts)
            attempts.append({"knob": "qa_count", "from": result.qa_count, "to": count,
                             "reason": prediction.describe_miss(spread)})
            least = count
            continue
        if supply:
            supplies.append((here.core.branch_current * 1e6, supply.value))
            lowest = spec.core.branch_current_min
            chosen = _next_current(spec, supplies, supply)
            current = here.core.branch_current
            if chosen is None or current <= lowest * (1 + 1e-9):
                raise refuse(f"{prediction.describe_miss(supply)}, at "
                             f"{1e6 * current:.3g} uA per branch, the least that the design "
                             f"file allows", runs, state, attempts)
            chosen = max(lowest, sizing.rounded(chosen * 1e-6))
            attempts.append({"knob": "branch_current", "from": current, "to": chosen,
                             "reason": prediction.describe_miss(supply)})
            here = dataclasses.replace(here, core=dataclasses.replace(here.core,
                                                                      branch_current=chosen))
            continue
        raise refuse(prediction.describe_miss(missed[0]), runs, state, attempts)
    raise refuse(f"{prediction.describe_miss(prediction.misses(state.predictions)[0])}, "
                 f"still after {ROUNDS} rounds of sizing", runs, state, attempts)


# ============================================================================
# Outputs
# ============================================================================

CHOICES = ("emitter_ratio", "qa_count", "branch_current", "r1_units", "r2_units", "r2_realised",
           "ra_units", "rb_units", "divider_ratio")


def choices(state):
    # a refusal before the first tuning has no choices yet, each is null
    if state is None:
        return dict.fromkeys(CHOICES)
    tuning, result = state.tuning, state.result
    odd = tuning.r2.odd
    return {
        "emitter_ratio": state.spec.core.emitter_ratio,
        "qa_count": result.qa_count,
        "branch_current": result.branch_current,
        "r1_units": result.r1_units,
        "r2_units": rounded_units(tuning.r2_units),
        "r2_realised": (f"{tuning.r2.whole} + {odd.series}/{odd.parallel} + "
                        f"{design.trim_units(reference.TRIM_CODE):g} trim"),
        "ra_units": rounded_units(tuning.ra.units),
        "rb_units": rounded_units(tuning.rb.units),
        "divider_ratio": sizing.rounded(tuning.ra.units / tuning.rb.units),
    }


def record(limits, design_path, status, message, runs, state, attempts, predictions):
    return {
        "limits": str(limits), "design": str(design_path), "status": status,
        "message": message, "runs": str(runs), "choices": choices(state),
        "rows": [prediction.record(entry) for entry in predictions],
        "attempts": attempts,
    }


def prediction_report(state, attempts):
    lines = ["## 10 Predicted rows", "",
             "Every binding row that a DC run can show was predicted on the realised cell at "
             "trim code 8, from the runs above, and held to a band inside its limit. The band "
             "takes off each limit the largest shift from schematic to extraction of the "
             "last whole sign-off, and holds the spread budget to 0.84 of its limit for a "
             "40-sample draw. The predictions are listed in the following table.", ""]
    lines += prediction.table(state.predictions)
    others = [entry for entry in state.predictions if entry.judged != prediction.BY_SIZING]
    signoff = [entry.row.name for entry in others if entry.judged == prediction.BY_SIGNOFF]
    stretch = [entry.row.name for entry in others if entry.judged == prediction.STRETCH]
    lines += [""]
    if signoff:
        lines += [f"The rows {', '.join(signoff)} are judged by the sign-off only, because "
                  f"only its transient, loop or Monte Carlo benches show them.", ""]
    if stretch:
        lines += [f"The stretch rows {', '.join(stretch)} are not predicted.", ""]
    lines += ["The bands and their reasons are listed in the following table.", ""]
    lines += markdown_table(("Figure", "Band", "Reason"), [
        (entry.figure, (f"limit times {entry.share:g}" if entry.share != 1.0
                        else f"{entry.inset:g} inside each limit"), entry.reason)
        for entry in prediction.GUARDS])
    lines += [""]
    if attempts:
        lines += ["The knobs of the method were moved as listed in the following table.", ""]
        lines += markdown_table(("Knob", "From", "To", "Because", "Then"), [
            (entry["knob"], entry["from"], entry["to"], entry["reason"],
             entry.get("result", "a new round"))
            for entry in attempts])
        lines += [""]
    else:
        lines += ["No knob had to be moved.", ""]
    return "\n".join(lines)


def write(state, attempts, build, limits, design_path, placed):
    build = pathlib.Path(build)
    spec, result, tuning = state.spec, state.result, state.tuning
    design.write_description(placed, build / "design.json")
    (build / "mc_figures.json").write_text(json.dumps(state.figures, sort_keys=True, indent=1)
                                           + "\n")
    spread = budget.spread(state.inputs, spec.hot_temp)
    (build / "sizing.md").write_text(
        sizing.sizing_report(result, tuning.r2_units) + "\n"
        + reference.tuning_report(tuning, spec, result, spread, result.run) + "\n"
        + prediction_report(state, attempts))
    sizing.write_equation(result, build / "core_dvbe.inc")
    (build / RECORD).write_text(json.dumps(
        record(limits, design_path, "sized", "", sizing._relative(build / "runs"), state,
               attempts, state.predictions), indent=1) + "\n")


def write_refusal(spec, build, limits, design_path, message, state=None, attempts=()):
    # a refused or failed sizing leaves no description, netlist input or report
    build = pathlib.Path(build)
    build.mkdir(parents=True, exist_ok=True)
    for name in OUTPUTS:
        (build / name).unlink(missing_ok=True)
    predictions = state.predictions if state is not None else tuple(
        prediction.unpredicted(row) for row in spec.rows)
    (build / RECORD).write_text(json.dumps(
        record(limits, design_path, "refused", message, sizing._relative(build / "runs"), state,
               list(attempts), predictions), indent=1) + "\n")
