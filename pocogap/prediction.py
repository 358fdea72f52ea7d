# ----------------------------------------------------------------------------
# prediction.py   predicted rows of the sized cell and their bands
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass

from pocogap.sizing import SizingError

# Cells whose rows the sizing predicts
CELLS = ("brokaw", "brokaw_core")

# How a row is judged in the report
BY_SIZING  = "sizing"
BY_SIGNOFF = "sign-off"
STRETCH    = "stretch"


# ============================================================================
# Guard bands
# ============================================================================

@dataclass(frozen=True)
class Guard:
    figure: str
    inset: float        # taken off each limit, in the row's unit
    share: float        # of a lone max, where the band scales the limit
    reason: str


# The sign-off judges the extracted cell, while the sizing predicts the
# schematic, so each prediction is held inside its limit by the largest
# shift from schematic to extraction of the whole sign-off run of 2026-12-25
# (datasheet "brokaw: complete Brokaw reference", Section 5), rounded up.
GUARDS = (
    Guard("temp.vref_27", 3e-3, 1.0,
          "extraction raised VREF at 27 C by up to 2.7 mV (ff_cold and sf_cold)"),
    Guard("temp.drift_ppm", 5.0, 1.0,
          "extraction moved the drift by up to 4.95 ppm/C (sf_cold, 36.05 to 41.00)"),
    Guard("supply.idd_ua", 0.6, 1.0,
          "extraction raised the supply current by up to 0.59 uA (ff_cold)"),
    Guard("op.vce_max", 0.01, 1.0,
          "extraction raised the largest VCE by 1 mV at every corner"),
    Guard("op.dvbe_error_pct", 0.1, 1.0,
          "extraction left the closed-loop delta-VBE error at 0.555%"),
    Guard("core_dvbe.error_pct", 0.1, 1.0,
          "the balanced pair read 0.528% after extraction and 0.51% in the sizing"),
    # A 40-sample sigma has a standard error of about 11%, so the budget is
    # held to 0.70/0.833 of the row, which a fixed draw passes about 95% of
    # the time.
    Guard("mc.vref", 0.0, 0.84,
          "the budget target of 0.70% against the 0.833% row, for a 40-sample draw"),
)


def guard(figure):
    for entry in GUARDS:
        if entry.figure == figure:
            return entry
    raise SizingError(f"no guard band is written for the figure {figure}")


def band(row):
    # (least, greatest) that the prediction must meet, None where open
    entry = guard(row.figure)
    low = None if row.minimum is None else row.minimum + entry.inset
    high = None if row.maximum is None else row.maximum * entry.share - entry.inset
    if entry.share != 1.0 and row.minimum is not None:
        raise SizingError(f"row {row.name}: a band of a share of the limit serves a lone max")
    if low is not None and high is not None and low > high:
        raise SizingError(f"row {row.name}: its band {low:g} to {high:g} is empty")
    return low, high


# ============================================================================
# Predictors
# ============================================================================

@dataclass(frozen=True)
class Evidence:
    sweeps: dict            # corner name -> Sweep of the realised cell, code 8
    spread: object          # temp (C) -> sigma/mean of VREF from the budget
    dvbe: float             # V, the sizing equation at 27 C
    pair_error: float       # %, step 1's balanced pair against the equation
    typical: str            # name of the typical corner


def _sweep(evidence, corner):
    if corner.name not in evidence.sweeps:
        raise SizingError(f"no sweep of the realised cell at {corner.name}")
    return evidence.sweeps[corner.name]


def _dvbe_error(evidence, corner):
    sweep = _sweep(evidence, corner)
    return 100.0 * abs(sweep.dvbe_room - evidence.dvbe) / evidence.dvbe


def _pair_error(evidence, corner):
    if corner.name != evidence.typical:
        raise SizingError(f"the balanced pair runs at {evidence.typical} only, not at "
                          f"{corner.name}")
    return evidence.pair_error


PREDICTORS = {
    "temp.vref_27":        lambda evidence, corner: _sweep(evidence, corner).vref_room,
    "temp.drift_ppm":      lambda evidence, corner: _sweep(evidence, corner).drift,
    "supply.idd_ua":       lambda evidence, corner:
        1e6 * _sweep(evidence, corner).at("supply", corner.temp),
    "op.vce_max":          lambda evidence, corner:
        _sweep(evidence, corner).at("vce", corner.temp),
    "op.dvbe_error_pct":   _dvbe_error,
    "core_dvbe.error_pct": _pair_error,
    "mc.vref":             lambda evidence, corner: 100.0 * evidence.spread(corner.temp),
}

# The spread row is written as a fraction, and the budget in percent
SCALE = {"mc.vref": 100.0}


def judged(row):
    if row.stretch:
        return STRETCH
    if row.cell not in CELLS or row.figure not in PREDICTORS:
        return BY_SIGNOFF
    if row.figure == "mc.vref" and row.statistic != "sigma/mean":
        return BY_SIGNOFF
    return BY_SIZING


# ============================================================================
# Prediction table
# ============================================================================

@dataclass(frozen=True)
class Prediction:
    row: object             # spec.Row
    judged: str
    low: float              # band, in the row's unit, or None
    high: float
    value: float            # worst predicted figure, or None
    corner: str             # its corner, or ""
    values: tuple = ()      # (corner, figure) of every corner

    @property
    def scale(self):
        return SCALE.get(self.row.figure, 1.0)

    @property
    def minimum(self):
        return None if self.row.minimum is None else self.row.minimum * self.scale

    @property
    def maximum(self):
        return None if self.row.maximum is None else self.row.maximum * self.scale

    @property
    def room(self):
        # distance from the worst figure to the limit, positive inside
        if self.value is None:
            return None
        rooms = []
        if self.minimum is not None:
            rooms.append(self.value - self.minimum)
        if self.maximum is not None:
            rooms.append(self.maximum - self.value)
        return min(rooms)

    @property
    def inside(self):
        if self.value is None:
            return None
        return margin(self.value, self.low, self.high) >= 0.0


def margin(value, low, high):
    # distance inside the band, negative outside
    margins = [math.inf]
    if low is not None:
        margins.append(value - low)
    if high is not None:
        margins.append(high - value)
    return min(margins)


def scaled_band(row):
    # the band in the unit of the predicted figure
    scale = SCALE.get(row.figure, 1.0)
    return tuple(None if edge is None else edge * scale for edge in band(row))


def predict_row(row, corners, evidence):
    how = judged(row)
    if how != BY_SIZING:
        return Prediction(row=row, judged=how, low=None, high=None, value=None, corner="")
    low, high = scaled_band(row)
    predictor = PREDICTORS[row.figure]
    values = []
    for corner in corners:
        if corner.name not in row.corners:
            continue
        if row.figure == "core_dvbe.error_pct" and corner.name != evidence.typical:
            continue
        value = predictor(evidence, corner)
        if not math.isfinite(value):
            raise SizingError(f"row {row.name}: the predicted figure at {corner.name} is "
                              f"{value}")
        values.append((corner.name, value))
    if not values:
        raise SizingError(f"row {row.name}: no corner of the row can be predicted")

    # the least margin to the band, the earlier corner on a tie
    worst = min(values, key=lambda entry: margin(entry[1], low, high))
    return Prediction(row=row, judged=how, low=low, high=high, value=worst[1],
                      corner=worst[0], values=tuple(values))


def unpredicted(row):
    how = judged(row)
    low, high = scaled_band(row) if how == BY_SIZING else (None, None)
    return Prediction(row=row, judged=how, low=low, high=high, value=None, corner="")


def predict(spec, evidence):
    return tuple(predict_row(row, spec.corners, evidence) for row in spec.rows)


def misses(predictions):
    return [entry for entry in predictions if entry.judged == BY_SIZING and not entry.inside]


# ============================================================================
# Report
# ============================================================================

def _number(value, digits=4):
    return "" if value is None else f"{value:.{digits}g}"


def _limit(entry):
    parts = []
    if entry.minimum is not None:
        parts.append(f"min {_number(entry.minimum)}")
    if entry.maximum is not None:
        parts.append(f"max {_number(entry.maximum)}")
    return ", ".join(parts)


def _band(entry, unit):
    if entry.low is not None and entry.high is not None:
        return f"{_number(entry.low)} to {_number(entry.high)} {unit}"
    if entry.low is not None:
        return f"at least {_number(entry.low)} {unit}"
    return f"at most {_number(entry.high)} {unit}"


def unit_of(entry):
    return "%" if entry.row.figure in SCALE else entry.row.unit


def describe_miss(entry):
    side = ("below" if entry.low is not None and entry.value < entry.low else "past")
    edge = entry.low if side == "below" else entry.high
    unit = unit_of(entry)
    return (f"{entry.row.name} ({entry.row.figure}) predicted {_number(entry.value)} {unit} "
            f"at {entry.corner}, {side} its band of {_number(edge)} {unit} "
            f"(limit {_limit(entry)} {unit})")


def table(predictions):
    from pocogap.sizing import markdown_table

    rows = []
    for entry in predictions:
        if entry.judged != BY_SIZING:
            continue
        unit = unit_of(entry)
        rows.append((entry.row.name, f"{_limit(entry)} {unit}", _band(entry, unit),
                     f"{_number(entry.value)} {unit}", entry.corner,
                     f"{_number(entry.room, 3)} {unit}", "yes" if entry.inside else "no"))
    return markdown_table(("Row", "Limit", "Band", "Predicted", "Worst corner", "Room left",
                           "Inside the band"), rows)


def record(entry):
    # one row of prediction.json
    return {
        "name": entry.row.name, "figure": entry.row.figure, "unit": unit_of(entry),
        "stretch": entry.row.stretch, "judged": entry.judged,
        "min": entry.minimum, "max": entry.maximum, "band_min": entry.low,
        "band_max": entry.high, "predicted": entry.value, "corner": entry.corner or None,
        "room": entry.room, "inside": entry.inside,
    }
