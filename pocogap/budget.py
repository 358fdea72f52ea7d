# ----------------------------------------------------------------------------
# budget.py   analytic VREF spread of the complete reference
# ----------------------------------------------------------------------------

import math
from dataclasses import dataclass, fields

from pocogap import sizing
from pocogap.spec import ZERO_CELSIUS, thermal_voltage


class BudgetError(Exception):
    pass


@dataclass(frozen=True)
class Inputs:
    nf: float            # emission coefficient of npn13G2
    area_sigma: float    # relative sigma of the HBT area factor, per instance
    gain: float          # G = 2 R2/R1
    ratio: float         # N, QB instances per QA instance
    qa_count: float      # k
    vb: float            # V, core voltage at zero drift
    unit_sigma: float    # relative sigma of one rppd unit section
    r1_units: float
    r2_units: float
    ra_units: float
    rb_units: float
    a_vt: float          # V m, hv PMOS threshold mismatch per device
    a_beta: float        # m, hv PMOS current-factor mismatch per device
    sigma_w: float       # m, drawn width sigma per device
    sigma_l: float       # m, drawn length sigma per device
    mirror_w: float      # m, one device of the load mirror
    mirror_l: float      # m
    gm_over_id: float    # 1/V, mirror devices at their operating point


@dataclass(frozen=True)
class Budget:
    temperature: float   # C
    hbt: float           # sigma/mean of VREF, one term each
    ratio: float
    mirror: float
    divider: float
    total: float


# Zero turns a source of mismatch off; every other input must be positive.
MAY_BE_ZERO = ("area_sigma", "unit_sigma", "a_vt", "a_beta", "sigma_w", "sigma_l")


# ============================================================================
# Terms
# ============================================================================

def strong_inversion_gm(overdrive):
    if not overdrive > 0:
        raise BudgetError(f"overdrive {overdrive!r} V must be positive")
    return 2.0 / overdrive


def mirror_error(a_vt, a_beta, sigma_w, sigma_l, width, length, gm_over_id):
    # sigma of the relative current error of a pair of two devices
    area = width * length
    threshold = a_vt / math.sqrt(area) * gm_over_id
    factor = math.sqrt(a_beta**2 / area + (sigma_w / width)**2 + (sigma_l / length)**2)
    return math.sqrt(2.0) * math.hypot(threshold, factor)


def mirror_gain(ratio, gain):
    # A collector current ratio of 1 + e moves VB by n VT e (1 + 1/ln N) through
    # VBE(QA) and the PTAT current, and by n VT e G (1 + ln N / 2) through R2.
    log = math.log(ratio)
    return 1.0 + 1.0 / log + gain * (1.0 + log / 2.0)


def mirror_sigma(nf, temp, ratio, gain, error, vb):
    return nf * thermal_voltage(temp) * error * mirror_gain(ratio, gain) / vb


def divider_sigma(unit_sigma, ra_units, rb_units):
    # VREF = VB (1 + Ra/Rb) moves by Ra/(Ra + Rb) of the relative error of Ra/Rb.
    # Units in series, all of one section.
    ratio_error = unit_sigma * math.sqrt(1.0 / ra_units + 1.0 / rb_units)
    return ratio_error * ra_units / (ra_units + rb_units)


# ============================================================================
# Budget
# ============================================================================

def check(inputs, temperature):
    for field in fields(inputs):
        value = getattr(inputs, field.name)
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise BudgetError(f"budget input {field.name} = {value!r} is not a number")
        if not math.isfinite(value):
            raise BudgetError(f"budget input {field.name} is {value}")
        if value < 0 or (value == 0 and field.name not in MAY_BE_ZERO):
            raise BudgetError(f"budget input {field.name} = {value!r} must be "
                              f"{'zero or more' if field.name in MAY_BE_ZERO else 'positive'}")
    if not inputs.ratio > 1:
        raise BudgetError(f"budget input ratio = {inputs.ratio!r} must exceed 1")
    if (isinstance(temperature, bool) or not isinstance(temperature, (int, float))
            or not math.isfinite(temperature) or not temperature > -ZERO_CELSIUS):
        raise BudgetError(f"temperature {temperature!r} C lies at or below absolute zero")


def spread(inputs, temperature):
    check(inputs, temperature)
    hbt = sizing.hbt_sigma(inputs.nf, inputs.area_sigma, temperature, inputs.gain,
                           inputs.ratio, inputs.qa_count, inputs.vb)
    ratio = sizing.ratio_sigma(inputs.nf, temperature, inputs.ratio, inputs.gain,
                               inputs.unit_sigma, inputs.r1_units, inputs.r2_units, inputs.vb)
    error = mirror_error(inputs.a_vt, inputs.a_beta, inputs.sigma_w, inputs.sigma_l,
                         inputs.mirror_w, inputs.mirror_l, inputs.gm_over_id)
    mirror = mirror_sigma(inputs.nf, temperature, inputs.ratio, inputs.gain, error, inputs.vb)
    divider = divider_sigma(inputs.unit_sigma, inputs.ra_units, inputs.rb_units)
    total = math.sqrt(hbt**2 + ratio**2 + mirror**2 + divider**2)
    return Budget(temperature=float(temperature), hbt=hbt, ratio=ratio, mirror=mirror,
                  divider=divider, total=total)
