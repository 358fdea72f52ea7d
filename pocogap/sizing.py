# ----------------------------------------------------------------------------
# sizing.py   Brokaw core sizing, steps 0, 1, 2 and 5
# ----------------------------------------------------------------------------

import math
import pathlib
from dataclasses import dataclass

from pocogap import design, kit, netlist, ngspice
from pocogap.spec import thermal_voltage

PROJECT = pathlib.Path(__file__).resolve().parent.parent
COMMAND = "python3 -m pocogap size"

ROOM   = 27.0
DIGITS = 6

# Worked examples of the chapter "Bandgap References", with its round kT/q
TEXT_THERMAL_VOLTAGE = 26e-3
TEXT_EXAMPLES        = ((10, 60e-3), (4, 36e-3))
EXAMPLE_TOLERANCE    = 0.5e-3

# Balanced pair decks
CORE_CELL      = "brokaw_core"
# R2's low end ER is joined to VSS, as in the core_dvbe bench
PAIR_NETS      = " ".join("VSS" if port == "ER" else port for port in design.CORE_PORTS)
COLLECTOR_LIFT = 0.2
LOOP_GAIN      = 2e3
BALANCE        = 1e-3


class SizingError(Exception):
    pass


class CountError(SizingError):
    # no QA count meets the spread target; best is (k, sigma/mean)
    def __init__(self, message, best, target):
        super().__init__(message)
        self.best = best
        self.target = target


class PairError(SizingError):
    # the sizing equation misses the balanced pair; miss in %
    def __init__(self, message, miss):
        super().__init__(message)
        self.miss = miss


@dataclass(frozen=True)
class Sizing:
    run: str               # run folder, relative to the project root
    nf: float              # NF of npn13G2 read from the kit
    temperature: float     # 27.0
    dvbe: float            # V, NF kT/q ln N at 27 C
    dvbe_plain: float      # V, kT/q ln N
    dvbe_simulated: float  # V, ngspice, balanced 1:N pair at 27 C
    plain_error: float     # (dvbe_plain - dvbe_simulated) / dvbe_simulated
    branch_current: float  # A
    vbe_slope: float       # V/K, dVBE(QA)/dT at the design current density
    gain: float            # G = 2 R2/R1 from step 2, unrounded
    vb: float              # V, VBE(QA) + G dVBE at 27 C from the step-2 sweep
    r1: float              # ohm, r1_units * unit_ohms
    r2: float              # ohm, r2_units * unit_ohms
    unit_ohms: float       # ohm of one rppd unit section
    unit_w: float          # m, on the 5 nm grid
    unit_l: float          # m, on the 5 nm grid
    r1_units: int
    r2_units: int          # round(G/2 * r1_units), at most r2_units_max
    qa_count: int          # k from step 5
    hot_temp: float        # C
    sigma_hbt: float       # sigma/mean of VB at hot_temp, HBT term, chosen k
    sigma_ratio: float     # R2/R1 term
    sigma_total: float     # RSS of the two
    budget: tuple          # ((k, sigma_hbt, sigma_total), ...) for every candidate
    spread_target: float   # sigma/mean that the chosen k meets
    least_count: int       # smallest k allowed


def rounded(value):
    return float(f"{value:.{DIGITS}g}")


# ============================================================================
# Step 0, the text's examples
# ============================================================================

def check_example(ratio, text_value, tolerance=EXAMPLE_TOLERANCE,
                  thermal=TEXT_THERMAL_VOLTAGE):
    computed = math.log(ratio) * thermal
    if not abs(computed - text_value) <= tolerance:
        raise SizingError(
            f"step 0: ln {ratio} x {1e3 * thermal:g} mV = {1e3 * computed:.2f} mV differs from "
            f"the text's {1e3 * text_value:g} mV by more than {1e3 * tolerance:g} mV")
    return computed


def check_examples(tolerance=EXAMPLE_TOLERANCE):
    return tuple((ratio, check_example(ratio, text, tolerance), text)
                 for ratio, text in TEXT_EXAMPLES)


# ============================================================================
# Step 1, delta-VBE
# ============================================================================

def dvbe_equation(nf, temp, ratio):
    return nf * thermal_voltage(temp) * math.log(ratio)


# ============================================================================
# Step 2, resistor units and R2/R1
# ============================================================================

def unit_split(rppd, r1, r1_units, area_min, width_step):
    # Narrowest width on the step grid whose unit, cut to length for
    # r1 / r1_units, covers the minimum area.
    target = r1 / r1_units
    steps = max(1, math.ceil(math.sqrt(area_min * rppd.sheet / target) / width_step - 1e-9))
    for count in range(steps, steps + 1000):
        width = design.snap(count * width_step)
        body = target - 2.0 * rppd.head_ohms(width)
        if body <= 0:
            continue
        length = design.snap(body * (width + rppd.width_offset) / rppd.sheet)
        if width * length >= area_min * (1 - 1e-9):
            return width, length, rppd.ohms(width, length)
    raise SizingError(f"step 2: no rppd unit of {target:.0f} ohm reaches "
                      f"{area_min * 1e12:g} um2")


def r2_count(gain, r1_units, r2_units_max):
    count = math.floor(gain / 2.0 * r1_units + 0.5)
    if count < 1 or count > r2_units_max:
        raise SizingError(f"step 2: G = {gain:.4g} needs {count} R2 units of R1's "
                          f"{r1_units}, outside 1 to {r2_units_max}")
    return count


def slope_deck(header, current, ratio, counts, start, stop):
    lines = ["* slope   diode-connected npn13G2 at the QA and QB densities",
             *header, ngspice.LIMITS, ""]
    # Bias follows the core's PTAT branch current.
    ptat = f"(temper + 273.15)/{ROOM + 273.15}"
    for count in counts:
        lines += [f"BA{count} 0 a{count} I = {current / count:.6e}*{ptat}",
                  f"XQA{count} a{count} a{count} 0 0 {kit.HBT_DEVICE} Nx=1",
                  f"BB{count} 0 b{count} I = {current / (ratio * count):.6e}*{ptat}",
                  f"XQB{count} b{count} b{count} 0 0 {kit.HBT_DEVICE} Nx=1"]
    vectors = " ".join(f"v(a{count}) v(b{count})" for count in counts)
    lines += ["", ".control", "set wr_singlescale", "set wr_vecnames",
              f"dc temp {start:g} {stop:g} 1", f"wrdata slope.txt {vectors}",
              ".endc", ".end", ""]
    return "\n".join(lines)


def slopes(spec, folder):
    counts = spec.core.qa_candidates
    start, stop = ROOM - 1.0, spec.hot_temp
    deck = slope_deck(kit.header_lines(spec.kit_root, spec.typical), spec.core.branch_current,
                      spec.core.emitter_ratio, counts, start, stop)
    result = ngspice.run(deck, folder, spec.kit_root,
                         tables={"slope.txt": round(stop - start) + 1})
    table = result.tables["slope.txt"]
    temps = table.get("temp-sweep", ())
    if len(temps) != round(stop - start) + 1:
        raise SizingError(f"step 2: the sweep in {folder} holds {len(temps)} temperature "
                          f"points, not {round(stop - start) + 1}")

    def at(column, temp):
        for index, value in enumerate(temps):
            if abs(value - temp) < 1e-6:
                return table[column][index]
        raise SizingError(f"step 2: the sweep in {folder} has no point at {temp:g} C")

    found = {}
    for count in counts:
        column_a, column_b = f"v(a{count})", f"v(b{count})"
        if column_a not in table or column_b not in table:
            raise SizingError(f"step 2: the sweep in {folder} lacks k = {count}")
        if not all(0.2 < value < 1.0 for value in table[column_a] + table[column_b]):
            raise SizingError(f"step 2: a VBE of k = {count} in {folder} lies outside "
                              f"0.2 V to 1.0 V")
        slope_a = (at(column_a, ROOM + 1) - at(column_a, ROOM - 1)) / 2.0
        slope_d = ((at(column_a, ROOM + 1) - at(column_b, ROOM + 1))
                   - (at(column_a, ROOM - 1) - at(column_b, ROOM - 1))) / 2.0
        if not (slope_a < 0 < slope_d):
            raise SizingError(f"step 2: k = {count} gives VBE slope {slope_a:.4g} V/K and "
                              f"delta-VBE slope {slope_d:.4g} V/K, which cannot cancel")
        gain = -slope_a / slope_d
        hot = spec.hot_temp

        # VB of step 5, taken where the spread row is judged
        found[count] = {
            "vbe": at(column_a, ROOM),
            "vb": at(column_a, ROOM) + gain * (at(column_a, ROOM) - at(column_b, ROOM)),
            "slope": slope_a,
            "dvbe_slope": slope_d,
            "gain": gain,
            "vb_hot": at(column_a, hot) + gain * (at(column_a, hot) - at(column_b, hot)),
        }
    return found


# ============================================================================
# Step 5, mismatch budget
# ============================================================================

def hbt_sigma(nf, area_sigma, temp, gain, ratio, count, vb):
    spread = math.sqrt((1 + gain) ** 2 / count + gain ** 2 / (ratio * count))
    return nf * thermal_voltage(temp) * area_sigma * spread / vb


def ratio_sigma(nf, temp, ratio, gain, unit_sigma, r1_units, r2_units, vb):
    # VB = VBE(QA) + G dVBE with the branch current dVBE / R1, so R1 also
    # moves VBE(QA) by n VT per unit of relative change.
    ptat = gain * dvbe_equation(nf, temp, ratio)
    via_r2 = ptat * unit_sigma / math.sqrt(r2_units)
    via_r1 = (ptat + nf * thermal_voltage(temp)) * unit_sigma / math.sqrt(r1_units)
    return math.hypot(via_r1, via_r2) / vb


def choose_count(budget, target, least=1):
    # the smallest k at or above `least` whose HBT and R2/R1 terms meet target
    allowed = [entry for entry in budget if entry[0] >= least]
    if not allowed:
        raise SizingError(f"step 5: no QA count of at least {least} is a candidate")
    passing = [entry for entry in allowed if entry[2] <= target]
    if not passing:
        best = min(allowed, key=lambda entry: entry[2])
        raise CountError(f"step 5: no QA count meets sigma/mean {100 * target:.3g}%, the "
                         f"best is k = {best[0]} with {100 * best[2]:.3g}%",
                         (best[0], best[2]), target)
    return min(passing, key=lambda entry: entry[0])


# ============================================================================
# Balanced pair
# ============================================================================

def core_subckt(spec, count, r2_units, width, length):
    # the netlist writer of the build, so the pair is the cell as drawn
    cell = design.core_cell(spec, count, spec.resistor.r1_units, r2_units, width, length)
    return netlist.write_netlist({"cells": {CORE_CELL: design.core_dict(cell)}}, CORE_CELL)


def pair_deck(header, cell, temperatures, mismatch=False, samples=1, seed=1):
    middle = sum(ngspice.VB_WINDOW) / 2
    span = (ngspice.VB_WINDOW[1] - ngspice.VB_WINDOW[0]) / 2
    lines = ["* pair   balanced brokaw_core pair, collectors at VB + 0.2 V",
             *header, ngspice.LIMITS, "",
             cell.rstrip("\n"), "",
             f"xdut {PAIR_NETS} {CORE_CELL}",
             "VSS VSS 0 0",
             f"VCA CA B {COLLECTOR_LIFT}",
             f"VCB CB B {COLLECTOR_LIFT}",
             # Bounded loop: VB stays inside the window, so the zero-current
             # state of the cell is out of reach. The tanh argument is clipped
             # because Newton's first steps can overflow it.
             f"BLOOP B 0 V = {middle:g} - {span:g}*tanh(max(-20, min(20, {LOOP_GAIN:g}"
             f"*(i(VCB) - i(VCA))/(abs(i(VCA)) + abs(i(VCB)) + 1e-9))))",
             "", ".control"]
    body = []
    for temp in temperatures:
        body += [f"option temp={temp:g}", "op",
                 "let vb = v(b)", "let ia = -i(vca)", "let ib = -i(vcb)",
                 "let dvbe = v(eb) - v(ea)", "print vb ia ib dvbe"]
    if mismatch:
        # The first parse draws before any seed is set, so it is drawn again.
        lines += [f"setseed {seed}", "mc_source", f"repeat {samples}"]
        lines += ["  " + line for line in body + ["mc_source"]]
        lines += ["end"]
    else:
        lines += body
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def pair_points(result, current, temperatures, samples=1, where=""):
    series = result.series
    count = len(temperatures) * samples
    names = ("vb", "ia", "ib", "dvbe")
    for name in names:
        if len(series.get(name, ())) != count:
            raise ngspice.NgspiceError(f"{where}: {len(series.get(name, ()))} values of "
                                       f"{name} where {count} were expected")
    if len(result.temperatures) != count:
        raise ngspice.NgspiceError(f"{where}: {len(result.temperatures)} analyses where "
                                   f"{count} were expected")
    points = [dict(temp=temp, **{name: series[name][index] for name in names})
              for index, temp in enumerate(result.temperatures)]
    for index, point in enumerate(points):
        wanted = temperatures[index % len(temperatures)]
        if abs(point["temp"] - wanted) > 1e-6:
            raise ngspice.NgspiceError(f"{where}: analysis {index + 1} ran at "
                                       f"{point['temp']:g} C, not {wanted:g} C")
    ngspice.check_core(points, current, temperatures, balance=BALANCE, where=where)
    return points


def run_pair(kit_root, corner, cell, folder, current, temperatures=(ROOM,), mismatch=False,
             samples=1, seed=1):
    header = kit.header_lines(kit_root, corner, mismatch)
    deck = pair_deck(header, cell, temperatures, mismatch, samples, seed)
    count = len(temperatures) * samples
    result = ngspice.run(deck, folder, kit_root,
                         expect={name: count for name in ("vb", "ia", "ib", "dvbe")})
    return pair_points(result, current, tuple(temperatures), samples, where=str(folder))


# ============================================================================
# Sizing
# ============================================================================

def _relative(path):
    path = pathlib.Path(path).resolve()
    try:
        return str(path.relative_to(PROJECT))
    except ValueError:
        return str(path)


def size(spec, run_root, spread_target, pair_tolerance, least_count=1):
    # spread_target: sigma/mean of the HBT and R2/R1 terms at the hot corner;
    # pair_tolerance: largest miss of the equation against the pair, a fraction
    run_root = pathlib.Path(run_root)
    core, resistor = spec.core, spec.resistor
    hbt = kit.read_hbt(spec.kit_root)
    rppd = kit.read_rppd(spec.kit_root)

    # Step 0
    check_examples()

    # Step 1
    ratio = core.emitter_ratio
    dvbe = dvbe_equation(hbt.nf, ROOM, ratio)
    dvbe_plain = thermal_voltage(ROOM) * math.log(ratio)

    # Step 2
    r1_target = dvbe / core.branch_current
    width, length, unit_ohms = unit_split(rppd, r1_target, resistor.r1_units,
                                          resistor.unit_area_min, resistor.width_step)
    unit_sigma = rppd.sigma(width, length)
    found = slopes(spec, run_root / "step2_slope")

    # Step 5
    budget = []
    for count in core.qa_candidates:
        entry = found[count]
        units = math.floor(entry["gain"] / 2.0 * resistor.r1_units + 0.5)
        sigma_hbt = hbt_sigma(hbt.nf, hbt.area_sigma, spec.hot_temp, entry["gain"], ratio,
                              count, entry["vb_hot"])
        sigma_ratio = ratio_sigma(hbt.nf, spec.hot_temp, ratio, 2.0 * units / resistor.r1_units,
                                  unit_sigma, resistor.r1_units, max(units, 1),
                                  entry["vb_hot"])
        entry.update(sigma_hbt=sigma_hbt, sigma_ratio=sigma_ratio,
                     sigma_total=math.hypot(sigma_hbt, sigma_ratio))
        budget.append((count, rounded(sigma_hbt), rounded(entry["sigma_total"])))
    count = choose_count(budget, spread_target, least_count)[0]
    chosen = found[count]
    r2_units = r2_count(chosen["gain"], resistor.r1_units, resistor.r2_units_max)

    # Step 1, the sized pair in ngspice
    cell = core_subckt(spec, count, r2_units, width, length)
    points = run_pair(spec.kit_root, spec.typical, cell, run_root / "step1_pair",
                      core.branch_current)
    simulated = points[0]["dvbe"]
    miss = abs(dvbe - simulated) / simulated
    if not miss <= pair_tolerance:
        raise PairError(f"step 1: NF kT/q ln {ratio} = {1e3 * dvbe:.2f} mV misses ngspice's "
                        f"{1e3 * simulated:.2f} mV by {100 * miss:.2f}%, more than "
                        f"{100 * pair_tolerance:g}%", 100 * miss)

    return Sizing(
        run=_relative(run_root),
        nf=rounded(hbt.nf),
        temperature=ROOM,
        dvbe=rounded(dvbe),
        dvbe_plain=rounded(dvbe_plain),
        dvbe_simulated=rounded(simulated),
        plain_error=rounded((dvbe_plain - simulated) / simulated),
        branch_current=rounded(core.branch_current),
        vbe_slope=rounded(chosen["slope"]),
        gain=rounded(chosen["gain"]),
        vb=rounded(chosen["vb"]),
        r1=rounded(resistor.r1_units * unit_ohms),
        r2=rounded(r2_units * unit_ohms),
        unit_ohms=rounded(unit_ohms),
        unit_w=width,
        unit_l=length,
        r1_units=resistor.r1_units,
        r2_units=r2_units,
        qa_count=count,
        hot_temp=float(spec.hot_temp),
        sigma_hbt=rounded(chosen["sigma_hbt"]),
        sigma_ratio=rounded(chosen["sigma_ratio"]),
        sigma_total=rounded(chosen["sigma_total"]),
        budget=tuple(budget),
        spread_target=rounded(spread_target),
        least_count=least_count)


# ============================================================================
# Report and equation file
# ============================================================================

def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def sizing_report(sizing, r2_realised):
    # r2_realised: units of the cell's R2 at code 8, after steps 3 and 4
    # N is not a field of its own, but the plain form carries it
    ratio = round(math.exp(sizing.dvbe_plain / thermal_voltage(sizing.temperature)))
    qb_count = ratio * sizing.qa_count
    dvbe_slope = -sizing.vbe_slope / sizing.gain
    examples = [(ratio_text, check_example(ratio_text, text), text)
                for ratio_text, text in TEXT_EXAMPLES]
    lines = [
        "# Brokaw core sizing", "",
        f"The core holds k = {sizing.qa_count} QA and {qb_count} QB instances of npn13G2 "
        f"at {1e6 * sizing.branch_current:g} uA per branch. R1 is made of {sizing.r1_units} "
        f"identical rppd units of {sizing.unit_ohms:.6g} ohm (w {1e6 * sizing.unit_w:g} um, "
        f"l {1e6 * sizing.unit_l:g} um), and R2 of {r2_realised:.4f} units at trim code 8 "
        f"(Section 7). "
        f"The figures come from `{COMMAND}`, which ran ngspice in {sizing.run}, "
        f"one folder per run.", "",
        "## 1 Delta-VBE", "",
        "The text's examples were recomputed with its round kT/q of 26 mV, as listed in "
        "the following table. Each must lie within 0.5 mV of the text's value.", ""]
    lines += markdown_table(("Ratio", "ln ratio x 26 mV", "Text"),
                    [(ratio_text, f"{1e3 * value:.1f} mV", f"{1e3 * text:g} mV")
                     for ratio_text, value, text in examples])
    lines += ["",
              f"The equation carries the kit's emission coefficient NF. Its figures at "
              f"{sizing.temperature:g} C are listed in the following table. The simulated "
              f"value is the balanced pair of this sizing, collectors held at VB + 0.2 V and "
              f"the collector currents made equal by a bounded ideal loop.", ""]
    lines += markdown_table(("Figure", "Value"), [
        ("NF of npn13G2", f"{sizing.nf:g}"),
        (f"NF kT/q ln {ratio} (sizing equation)", f"{1e3 * sizing.dvbe:.3f} mV"),
        (f"kT/q ln {ratio} (plain form)", f"{1e3 * sizing.dvbe_plain:.3f} mV"),
        ("ngspice, balanced pair", f"{1e3 * sizing.dvbe_simulated:.3f} mV"),
        ("Sizing equation against ngspice",
         f"{100 * (sizing.dvbe - sizing.dvbe_simulated) / sizing.dvbe_simulated:+.2f} %"),
        ("Plain form against ngspice", f"{100 * sizing.plain_error:+.2f} %")])
    lines += ["", "## 2 Resistors", "",
              f"R1 is set to the sizing equation's delta-VBE over the branch current, and "
              f"R2/R1 so that G = 2 R2/R1 times the slope of delta-VBE cancels the slope of "
              f"VBE(QA) at 27 C. Both slopes come from one ngspice temperature sweep of "
              f"diode-connected npn13G2 at the QA and QB densities, biased by a PTAT "
              f"current. The resulting values are listed in the following table.", ""]
    lines += markdown_table(("Figure", "Value"), [
        ("dVBE(QA)/dT", f"{1e3 * sizing.vbe_slope:.4f} mV/K"),
        ("d(delta-VBE)/dT", f"{1e3 * dvbe_slope:.4f} mV/K"),
        ("G, unrounded", f"{sizing.gain:.4f}"),
        ("R2/R1 of step 2, in units", f"{sizing.r2_units}/{sizing.r1_units}"),
        ("Unit section", f"{sizing.unit_ohms:.6g} ohm"),
        ("R1", f"{sizing.r1:.6g} ohm"),
        ("R2 of step 2", f"{sizing.r2:.6g} ohm"),
        ("R2 of the cell, after steps 3 and 4",
         f"{r2_realised:.4f} units, {r2_realised * sizing.unit_ohms:.6g} ohm")])
    lines += ["", f"## 3 Mismatch budget at {sizing.hot_temp:g} C", "",
              "The HBT term is n VT sigma sqrt((1 + G)^2/k + G^2/(N k)) / VB, with the kit's "
              "area sigma per instance and G from the same sweep at each candidate's density. "
              "VB is VBE(QA) + G delta-VBE from that sweep at the hot temperature. The "
              "R2/R1 term follows from the rppd local mismatch of one unit section. The "
              f"candidates are listed in the following table, and the smallest k of at least "
              f"{sizing.least_count} whose total lies at or below "
              f"{100 * sizing.spread_target:.3g}%, the band of the spread row, is taken.", ""]
    rows = [(count, f"{100 * hbt:.3f} %", f"{100 * total:.3f} %",
             "yes" if count == sizing.qa_count else "no")
            for count, hbt, total in sizing.budget]
    lines += markdown_table(("k", "HBT term", "Total", "Chosen"), rows)
    lines += ["", f"At k = {sizing.qa_count} the HBT term is {100 * sizing.sigma_hbt:.3f}%, "
              f"the R2/R1 term {100 * sizing.sigma_ratio:.3f}% and their sum in quadrature "
              f"{100 * sizing.sigma_total:.3f}%.", ""]
    return "\n".join(lines)


def write_equation(sizing, path):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* core_dvbe.inc   generated by {COMMAND}, do not edit\n"
                    f".param dvbe_equation={sizing.dvbe:.6g}\n")
