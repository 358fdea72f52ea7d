# ----------------------------------------------------------------------------
# reference.py   whole-cell sizing, steps 3, 4 and 6
# ----------------------------------------------------------------------------

import dataclasses
import math
import pathlib
import statistics
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

from pocogap import design, floorplan, kit, netlist, ngspice
from pocogap.design import Section, Split
from pocogap.sizing import ROOM, SizingError, markdown_table, rounded

# Temperature sweep
SWEEP_START   = -40.0
SWEEP_STOP    = 125.0
SWEEP_STEP    = 5.0
ROOM_STEPS    = 10          # continuation steps from the cold end up to 27 C
TRIM_CODE     = 8
PARALLEL_RUNS = 3

# Step 3
SECANT_SWEEPS   = 8         # typical-corner sweeps, both starting points included
SECANT_STEP     = 0.5       # units, second starting point below step 2's R2
DIFFERENCE_MAX  = 20e-6     # V, VREF(125 C) - VREF(-40 C) taken as zero
RECENTRE_SHARE  = 0.8       # of the drift limit
RECENTRE_SWEEPS = 8         # sweeps of the two worst corners, the starting point included
BALANCE_MAX     = 0.2       # ppm/C between the two worst corners
UNITS_GRID      = 0.01      # units, step-3 results rounded before step 4

# Step 6
VREF_MISS    = 2e-3         # V at 27 C, past which the divider is corrected once
DIVIDER_SPAN = 2            # Rb counts tried either side of the nominal one

# Deck
SHUNT   = ".options rshunt=1e12"
NODESET = (".nodeset v(vref)=1.22 v(xdut.b)=1.05 v(xdut.xa)=2.05 v(xdut.xb)=2.45 "
           "v(xdut.vc)=2.2")
SWEEP_TABLE = "sweep.txt"
ROOM_TABLE  = "room.txt"
NODE_TABLES = {SWEEP_TABLE: "sweep_nodes.txt", ROOM_TABLE: "room_nodes.txt"}
RECHECK_TABLE = "point.txt"
SCALE       = "temp-sweep"

# Second state: a point whose VREF lies this far from the median of its
# table, or whose branch current leaves the window of ngspice.check_core
VREF_JUMP = 0.1             # V


def probe(device, model, quantity):
    return f"@n.xdut.x{device.lower()}.n{model}[{quantity}]"


COLUMNS = {
    "vref": "v(vref)",
    "vb":   "v(xdut.b)",
    "ia":   probe("MCA", design.NMOS, "ids"),
    "ib":   probe("MCB", design.NMOS, "ids"),
    "vgs":  probe("MPA", design.PMOS, "vgs"),
    "vth":  probe("MPA", design.PMOS, "vth"),
    "gm":   probe("MPA", design.PMOS, "gm"),
    "ids":  probe("MPA", design.PMOS, "ids"),
    "idd":  "i(vdd)",
    "ca":   "v(xdut.ca)",
    "cb":   "v(xdut.cb)",
    "ea":   "v(xdut.ea)",
    "eb":   "v(xdut.eb)",
}


@dataclass(frozen=True)
class Point:
    r2_units: float         # R2 in units with the trim at code 8
    r2_fixed: int           # units in the core
    r2_odd: Section         # from ER to T3
    r2_length: float        # m, the odd section's own length, or None
    ra: Split
    rb: Split


@dataclass(frozen=True)
class Sweep:
    corner: str
    temps: tuple            # C
    vref: tuple             # V
    vref_room: float        # V at 27 C
    vb_room: float          # V at 27 C
    overdrive: float        # V, VSG - |VT| of MPA at 27 C
    gm_over_id: float       # 1/V, gm / ID of MPA at 27 C
    supply: tuple = ()      # A drawn from VDD at each point of temps
    vce: tuple = ()         # V, largest VCE of QA and QB at each point
    supply_room: float = math.nan
    vce_room: float = math.nan
    dvbe_room: float = math.nan     # V, V(EB) - V(EA) at 27 C
    rechecked: tuple = ()   # C, points run again from a neighbour's nodes

    def at(self, figure, temp):
        # figure at a corner's own temperature: 27 C from the room table,
        # a point of the sweep, or between its two neighbours
        values = {"vref": (self.vref, self.vref_room), "supply": (self.supply, self.supply_room),
                  "vce": (self.vce, self.vce_room)}[figure]
        column, room = values
        if abs(temp - ROOM) < 1e-6:
            return room
        if not column or not self.temps[0] - 1e-6 <= temp <= self.temps[-1] + 1e-6:
            raise SizingError(f"the sweep of {self.corner} holds no {figure} at {temp:g} C")
        for index, point in enumerate(self.temps):
            if abs(point - temp) < 1e-6:
                return column[index]
            if point > temp:
                share = (temp - self.temps[index - 1]) / (point - self.temps[index - 1])
                return column[index - 1] + share * (column[index] - column[index - 1])
        raise SizingError(f"the sweep of {self.corner} holds no {figure} at {temp:g} C")

    @property
    def span(self):
        return self.temps[-1] - self.temps[0]

    @property
    def difference(self):
        return self.vref[-1] - self.vref[0]

    @property
    def drift(self):
        # box method, ppm/C relative to VREF at 27 C
        return 1e6 * (max(self.vref) - min(self.vref)) / self.vref_room / self.span

    @property
    def tilt(self):
        return 1e6 * self.difference / self.vref_room / self.span


@dataclass(frozen=True)
class Tuning:
    r2_step2: float         # units, G/2 R1 units of step 2
    secant: tuple           # (units, V) of each typical-corner sweep
    r2_zero: float          # units, zero end-to-end difference, rounded
    zero_sweeps: dict       # corner -> Sweep at r2_zero
    worst: tuple            # the two worst corners at r2_zero, or ()
    recentring: tuple       # (units, ppm/C) of each re-centring step
    r2_minimax: float       # units, or None where no re-centring was needed
    r2_chosen: float        # units, realised by step 4
    vb_effective: float     # V, VREF / (1 + Ra/Rb) at 27 C in step 3's deck
    ratio: float            # Ra/Rb set by step 6
    r2: Split               # fixed units and odd section, without the trim
    ra: Split
    rb: Split
    vref_confirmed: float   # V at 27 C on the first realised cell
    corrected: float        # Ra/Rb set again from that VREF, or None
    final: dict             # corner -> Sweep of the realised cell
    typical: str            # name of the typical corner
    drift_band: float = None    # ppm/C that the re-centring aims below

    @property
    def r2_units(self):
        return self.r2.units + design.trim_units(TRIM_CODE)

    @property
    def residual(self):
        return self.r2_units - self.r2_chosen

    @property
    def ratio_target(self):
        return self.ratio if self.corrected is None else self.corrected


# ============================================================================
# Sweep deck and its tables
# ============================================================================

def sweep_temperatures():
    count = round((SWEEP_STOP - SWEEP_START) / SWEEP_STEP)
    return tuple(SWEEP_START + index * SWEEP_STEP for index in range(count + 1))


def table_rows():
    # rows of each table of sweep_deck, one a temperature
    sweep, room = len(sweep_temperatures()), ROOM_STEPS + 1
    return {SWEEP_TABLE: sweep, NODE_TABLES[SWEEP_TABLE]: sweep,
            ROOM_TABLE: room, NODE_TABLES[ROOM_TABLE]: room}


def dut_nets(code=TRIM_CODE):
    # EN high, the loop closed at VSENSE, each trim bit on VDD or VSS
    nets = {"VDD": "VDD", "VSS": "VSS", "EN": "VDD", "VREF": "VREF", "VSENSE": "VREF"}
    nets.update({f"TRIM{bit}": "VDD" if code >> bit & 1 else "VSS"
                 for bit in design.TRIM_BITS})
    return " ".join(nets[port] for port in design.REFERENCE_PORTS)


def sweep_deck(header, cells, vdd, code=TRIM_CODE, seed=None):
    # seed: node voltages of a converged typical sweep at its first point
    columns = " ".join(COLUMNS.values())
    room_step = (ROOM - SWEEP_START) / ROOM_STEPS
    nodeset = [NODESET] if seed is None else nodeset_lines(seed)
    lines = ["* drift   brokaw over temperature, EN high, VSENSE joined to VREF",
             *header, ngspice.LIMITS, SHUNT, "",
             cells.rstrip("\n"), "",
             *dut_lines(code, vdd),
             *nodeset, "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"save all {columns}",
             f"dc temp {SWEEP_START:g} {SWEEP_STOP:g} {SWEEP_STEP:g}",
             f"wrdata {SWEEP_TABLE} {columns}",
             f"wrdata {NODE_TABLES[SWEEP_TABLE]} all",
             # An operating point taken at 27 C from the node set falls back
             # to gmin stepping, so 27 C is reached by continuation from the
             # cold end, where the node set converges.
             f"dc temp {SWEEP_START:g} {ROOM:g} {room_step:g}",
             f"wrdata {ROOM_TABLE} {columns}",
             f"wrdata {NODE_TABLES[ROOM_TABLE]} all",
             ".endc", ".end", ""]
    return "\n".join(lines)


def dut_lines(code, vdd):
    return [f"xdut {dut_nets(code)} {design.REFERENCE_CELL}",
            f"VDD VDD 0 {vdd:g}",
            "VSS VSS 0 0"]


def recheck_deck(header, cells, vdd, temp, voltages, code=TRIM_CODE):
    # one point of a sweep, started from a neighbour's node voltages
    columns = " ".join(COLUMNS.values())
    lines = [f"* recheck   brokaw at {temp:g} C from a neighbouring point's nodes",
             *header, ngspice.LIMITS, SHUNT, "",
             cells.rstrip("\n"), "",
             *dut_lines(code, vdd),
             *nodeset_lines(voltages), "",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"save {columns}",
             f"dc temp {temp:g} {temp:g} 1",
             f"wrdata {RECHECK_TABLE} {columns}",
             ".endc", ".end", ""]
    return "\n".join(lines)


def nodeset_lines(voltages):
    return [f".nodeset v({node})={value:.9g}" for node, value in sorted(voltages.items())]


def node_voltages(table, index):
    # node name -> V at one point of a wrdata table of every vector
    voltages = {}
    for name, column in table.items():
        if name == SCALE or "#" in name or name.startswith("@") or "(" in name:
            continue
        voltages[name] = column[index]
    if not voltages:
        raise ngspice.NgspiceError("the node table holds no node voltage")
    return voltages


def core_points(table):
    return [{"temp": table[SCALE][index],
             **{key: table[COLUMNS[key]][index] for key in ("vref", "vb", "ia", "ib")}}
            for index in range(len(table[SCALE]))]


def other_state(points, current):
    # indices of points on another state of the cell: a branch current off
    # its PTAT value, or VREF far from the table's median
    if not points:
        return []
    middle = statistics.median(point["vref"] for point in points)
    found = []
    for index, point in enumerate(points):
        design_value = ngspice.design_current(current, point["temp"], ptat=True)
        off = any(not abs(point[branch] / design_value - 1.0) <= ngspice.CURRENT_WINDOW
                  for branch in ("ia", "ib"))
        if off or not abs(point["vref"] - middle) <= VREF_JUMP:
            found.append(index)
    return found


def neighbour(index, odd, count):
    # nearest point on the normal state, the colder one first
    for distance in range(1, count):
        for other in (index - distance, index + distance):
            if 0 <= other < count and other not in odd:
                return other
    return None


def read_sweep(tables, corner, current, where):
    for name in (SWEEP_TABLE, ROOM_TABLE):
        if name not in tables:
            raise ngspice.NgspiceError(f"{where}: no table {name}")
        for column in (SCALE, *COLUMNS.values()):
            if column not in tables[name]:
                raise ngspice.NgspiceError(f"{where}: {name} has no column {column}")
    sweep, room = tables[SWEEP_TABLE], tables[ROOM_TABLE]

    expected = sweep_temperatures()
    temps = sweep[SCALE]
    if len(temps) != len(expected) or any(abs(temp - wanted) > 1e-6
                                          for temp, wanted in zip(temps, expected)):
        raise ngspice.NgspiceError(
            f"{where}: {SWEEP_TABLE} holds {len(temps)} points, not {SWEEP_START:g} C to "
            f"{SWEEP_STOP:g} C in {SWEEP_STEP:g} C steps")
    if not room[SCALE] or abs(room[SCALE][-1] - ROOM) > 1e-6:
        raise ngspice.NgspiceError(f"{where}: {ROOM_TABLE} does not end at {ROOM:g} C")

    points = core_points(sweep) + core_points(room)
    ngspice.check_core(points, current, expected + (ROOM,), where=where, ptat=True)

    overdrive = abs(room[COLUMNS["vgs"]][-1]) - abs(room[COLUMNS["vth"]][-1])
    if not overdrive > 0:
        raise ngspice.NgspiceError(f"{where}: MPA has {overdrive:.3g} V of overdrive at "
                                   f"{ROOM:g} C, so the mirror is not on")
    current = abs(room[COLUMNS["ids"]][-1])
    if not current > 0:
        raise ngspice.NgspiceError(f"{where}: MPA carries no current at {ROOM:g} C")

    def supply(table):
        return tuple(-value for value in table[COLUMNS["idd"]])

    def vce(table):
        return tuple(max(table[COLUMNS["ca"]][index] - table[COLUMNS["ea"]][index],
                         table[COLUMNS["cb"]][index] - table[COLUMNS["eb"]][index])
                     for index in range(len(table[SCALE])))

    return Sweep(corner=corner, temps=tuple(temps), vref=tuple(sweep[COLUMNS["vref"]]),
                 vref_room=room[COLUMNS["vref"]][-1], vb_room=room[COLUMNS["vb"]][-1],
                 overdrive=overdrive, gm_over_id=abs(room[COLUMNS["gm"]][-1]) / current,
                 supply=supply(sweep), vce=vce(sweep), supply_room=supply(room)[-1],
                 vce_room=vce(room)[-1],
                 dvbe_room=room[COLUMNS["eb"]][-1] - room[COLUMNS["ea"]][-1])


# ============================================================================
# Cells of a design point
# ============================================================================

def cell_description(spec, core, point):
    sizing_core = design.core_cell(spec, core.qa_count, core.r1_units, point.r2_fixed,
                                   core.unit_w, core.unit_l)
    groups = design.reference_groups(point.r2_odd, point.ra, point.rb,
                                     spec.compensation.nulling_units, point.r2_length)
    return {"kit": spec.kit, "cells": {
        "brokaw_core": design.core_dict(sizing_core),
        design.REFERENCE_CELL: design.reference_dict(spec, core.unit_w, core.unit_l, groups,
                                                          core.branch_current)}}


def search_point(units, rppd, width, length, ra, rb):
    # The fixed units, then one section of the unit's width whose length
    # makes up the rest (between one and two units)
    trim = design.trim_units(TRIM_CODE)
    unit = rppd.ohms(width, length)
    fixed = math.floor(units - trim) - 1
    if fixed < 1:
        raise SizingError(f"step 3: R2 of {units:.4g} units leaves no fixed unit in the core")
    rest = (units - trim - fixed) * unit
    odd_length = design.snap((rest - 2.0 * rppd.head_ohms(width))
                             * (width + rppd.width_offset) / rppd.sheet)
    actual = trim + fixed + rppd.ohms(width, odd_length) / unit
    return Point(r2_units=actual, r2_fixed=fixed, r2_odd=Section(1, 1), r2_length=odd_length,
                 ra=ra, rb=rb)


def realised_point(r2, ra, rb):
    return Point(r2_units=r2.units + design.trim_units(TRIM_CODE), r2_fixed=r2.whole,
                 r2_odd=r2.odd, r2_length=None, ra=ra, rb=rb)


class SecondState(SizingError):
    pass


class Simulator:
    # Runs each (folder, point, corner) job in its own folder, at most `jobs`
    # at once. Corners that share the kit's sections and VDD differ only in
    # temperature, which the sweep covers, so each cell runs once for them.

    def __init__(self, spec, core, run_root, jobs=PARALLEL_RUNS):
        if isinstance(jobs, bool) or not isinstance(jobs, int) or jobs < 1:
            raise SizingError(f"--jobs must be a whole number of at least 1, not {jobs!r}")
        self.spec = spec
        self.core = core
        self.run_root = pathlib.Path(run_root)
        self.jobs = jobs
        self.done = {}
        self.starts = {}
        self.seed = None

    def _key(self, job):
        _, point, corner = job
        cells = netlist.write_netlist(cell_description(self.spec, self.core, point),
                                      design.REFERENCE_CELL)
        return kit.corner_sections(self.spec.kit_root, corner), corner.vdd, cells

    def _run(self, job, key):
        label, _, corner = job
        sections, vdd, cells = key
        folder = self.run_root / label
        header = kit.header_lines(self.spec.kit_root, corner)

        # The other corners start from the typical corner's converged nodes,
        # because the short node set alone sent a 1:16 core at ff_cold into
        # stepping that ran past the backstop.
        seed = None if corner.name == self.spec.typical.name else self.seed
        deck = sweep_deck(header, cells, vdd, seed=seed)
        result = ngspice.run(deck, folder, self.spec.kit_root, tables=table_rows())
        tables = dict(result.tables)
        start = node_voltages(tables[NODE_TABLES[SWEEP_TABLE]], 0)
        rechecked = []
        for name in (SWEEP_TABLE, ROOM_TABLE):
            tables[name], temps = self._recheck(tables[name], tables[NODE_TABLES[name]],
                                                header, cells, vdd, folder, name)
            rechecked += temps
        sweep = read_sweep(tables, corner.name, self.core.branch_current, str(folder))
        if SWEEP_START not in rechecked:
            self.starts[key] = start
        return dataclasses.replace(sweep, rechecked=tuple(sorted(rechecked)))

    def _recheck(self, table, nodes, header, cells, vdd, folder, name):
        # A point on another state is run again from its converged
        # neighbour's node voltages, and must leave that state.
        points = core_points(table)
        odd = other_state(points, self.core.branch_current)
        if not odd:
            return table, []
        columns = {column: list(values) for column, values in table.items()}
        for index in odd:
            temp = points[index]["temp"]
            near = neighbour(index, odd, len(points))
            if near is None:
                raise SecondState(f"second state at {temp:g} C: VREF = "
                                  f"{points[index]['vref']:.4g} V, with no point of the "
                                  f"sweep in {folder} on the normal state")
            deck = recheck_deck(header, cells, vdd, temp, node_voltages(nodes, near))
            where = folder / f"recheck_{name.split('.')[0]}_{temp:g}C"
            again = ngspice.run(deck, where, self.spec.kit_root, tables={RECHECK_TABLE: 1})
            point = again.tables[RECHECK_TABLE]
            if other_state(points[:index] + core_points(point) + points[index + 1:],
                           self.core.branch_current).count(index):
                raise SecondState(f"second state at {temp:g} C: VREF = "
                                  f"{point[COLUMNS['vref']][0]:.4g} V, also when run again "
                                  f"from the nodes of {points[near]['temp']:g} C ({where})")
            for column in columns:
                if column in point:
                    columns[column][index] = point[column][0]
        return {column: tuple(values) for column, values in columns.items()}, \
            [points[index]["temp"] for index in odd]

    def __call__(self, jobs):
        jobs = list(jobs)
        keys = [self._key(job) for job in jobs]
        fresh = {}
        for job, key in zip(jobs, keys):
            if key not in self.done and key not in fresh:
                fresh[key] = job
        with ThreadPoolExecutor(max_workers=self.jobs) as pool:
            found = list(pool.map(lambda key: self._run(fresh[key], key), fresh))
        self.done.update(zip(fresh, found))

        # the last typical job of the batch seeds the next batch
        for job, key in zip(jobs, keys):
            if job[2].name == self.spec.typical.name and key in self.starts:
                self.seed = self.starts[key]
        return [dataclasses.replace(self.done[key], corner=job[2].name)
                for job, key in zip(jobs, keys)]


# ============================================================================
# Searches
# ============================================================================

def secant(function, first, second, tolerance, limit, what):
    # function takes a list of points and returns (point used, value) for each
    history = list(function([first, second]))
    while True:
        (x0, f0), (x1, f1) = history[-2], history[-1]
        best = min(history, key=lambda entry: abs(entry[1]))
        if abs(best[1]) <= tolerance:
            return best[0], tuple(history)
        if len(history) >= limit:
            raise SizingError(f"{what} is still {best[1]:.4g} after {len(history)} sweeps, "
                              f"the limit (tolerance {tolerance:g})")
        if f1 == f0:
            raise SizingError(f"{what} is {f1:.4g} at both {x0:.6g} and {x1:.6g}, so the "
                              f"secant has no slope")
        history += function([x1 - f1 * (x1 - x0) / (f1 - f0)])


def worst_two(drifts):
    # drifts: corner -> ppm/C; ties go to the earlier name
    ranked = sorted(drifts, key=lambda name: (-drifts[name], name))
    if len(ranked) < 2:
        raise SizingError("step 3: re-centring needs at least two corners")
    return tuple(ranked[:2])


def on_grid(units):
    return round(round(units / UNITS_GRID) * UNITS_GRID, 6)


# ============================================================================
# Unit sections
# ============================================================================

def realisations(value, limit):
    # whole units in series and one odd section of a/b units (a, b up to
    # limit), nearest value first; then the fewest units, then the most
    # whole ones
    ranked = []
    for whole in range(0, math.floor(value) + 1):
        for series in range(1, limit + 1):
            for parallel in range(1, limit + 1):
                split = Split(whole, Section(series, parallel))
                ranked.append(((round(abs(split.units - value), 9), split.count, -whole,
                                series, parallel), split))
    return [split for _, split in sorted(ranked, key=lambda entry: entry[0])]


def realise(value, limit):
    found = realisations(value, limit)
    if not found:
        raise SizingError(f"step 4: {value:.4g} units cannot be made of unit sections")
    return found[0]


def r2_split(units, units_max, limit):
    trim = design.trim_units(TRIM_CODE)
    split = realise(units - trim, limit)
    if split.whole < 1:
        raise SizingError(f"step 4: R2 of {units:.4g} units leaves no fixed unit in the core")
    total = split.units + trim
    if total > units_max + 1e-9:
        raise SizingError(f"step 4: R2 of {units:.4g} units is realised as {split.whole} + "
                          f"{split.odd.series}/{split.odd.parallel} + {trim:g} = {total:.4g} "
                          f"units, more than the {units_max} units allowed")
    return split


def r2_choices(units, units_max, limit, span):
    # realisations of R2 (fixed units and one odd section, trim at code 8)
    # within span of units, the nearest first; of equal values the one that
    # realise() prefers
    trim = design.trim_units(TRIM_CODE)
    found = {}
    for whole in range(1, math.floor(units + span - trim) + 1):
        for series in range(1, limit + 1):
            for parallel in range(1, limit + 1):
                split = Split(whole, Section(series, parallel))
                total = split.units + trim
                if abs(total - units) > span + 1e-9 or total > units_max + 1e-9:
                    continue
                value = round(total, 9)
                rank = (split.count, -whole, series, parallel)
                if value not in found or rank < found[value][0]:
                    found[value] = (rank, split)
    ordered = sorted(found, key=lambda value: (round(abs(value - units), 9), value))
    return [found[value][1] for value in ordered]


def divider_fits(ra, rb):
    groups = design.split_groups("RA", "VSENSE", "B", ra) + design.split_groups("RB", "B", "VSS", rb)
    return floorplan.divider_fits(groups)


def divider(ratio, total, limit):
    # Rb in whole units near total / (1 + ratio), Ra with an odd section, of
    # the pairs that place in the divider rows
    if not ratio > 0:
        raise SizingError(f"step 6: Ra/Rb = {ratio:.4g} would need VB above the VREF target")
    nominal = total / (1.0 + ratio)
    middle = round(nominal)
    counts = range(max(1, middle - DIVIDER_SPAN), middle + DIVIDER_SPAN + 1)
    best = None
    for count in counts:
        rb = Split(count, None)
        ra = next((split for split in realisations(ratio * count, limit)
                   if divider_fits(split, rb)), None)
        if ra is None:
            continue
        key = (round(abs(ra.units / count - ratio) / ratio, 9), abs(count - nominal), count)
        if best is None or key < best[0]:
            best = (key, ra, rb)
    if best is None:
        raise SizingError(f"step 6: no Ra of ratio {ratio:.4g} to an Rb of {counts[0]} to "
                          f"{counts[-1]} units places in the divider rows")
    return best[1], best[2]


# ============================================================================
# Steps 3, 6 and 4
# ============================================================================

def divider_total(spec, core, rppd):
    # units of Ra + Rb for the divider current at the VREF target
    return (spec.output.vref_target / spec.output.divider_current
            / rppd.ohms(core.unit_w, core.unit_l))


def zero_tilt(spec, core, evaluate, point):
    # Step 3 at the typical corner; point maps R2 units to a Point
    sweeps_run = 0

    def difference(values):
        nonlocal sweeps_run
        points = [point(units) for units in values]
        jobs = [(f"step3/sweep_{sweeps_run + index + 1}", each, spec.typical)
                for index, each in enumerate(points)]
        sweeps_run += len(jobs)
        return [(each.r2_units, sweep.difference)
                for each, sweep in zip(points, evaluate(jobs))]

    start = core.gain / 2.0 * core.r1_units
    zero, history = secant(difference, start, start - SECANT_STEP, DIFFERENCE_MAX,
                           SECANT_SWEEPS, "step 3: VREF(125 C) - VREF(-40 C)")
    return on_grid(zero), history


def recentre(spec, evaluate, point, zero, zero_sweeps, history):
    # Minimax of the two worst corners' drift, from R2 = zero
    drifts = {name: sweep.drift for name, sweep in zero_sweeps.items()}
    worst = worst_two(drifts)
    corners = {corner.name: corner for corner in spec.corners}
    steps_run = 0

    def balance(values):
        nonlocal steps_run
        points = [point(units) for units in values]
        jobs = [(f"step3/recentre_{steps_run + index + 1}/{name}", each, corners[name])
                for index, each in enumerate(points) for name in worst]
        steps_run += len(points)
        found = evaluate(jobs)
        return [(each.r2_units, found[2 * index].drift - found[2 * index + 1].drift)
                for index, each in enumerate(points)]

    # The first step follows the typical corner's slope, towards less tilt
    # at the worst corner, by half the gap between the two.
    (x0, f0), (x1, f1) = history[0], history[1]
    typical = zero_sweeps[spec.typical.name]
    slope = abs(1e6 * (f1 - f0) / (x1 - x0) / typical.vref_room / typical.span)
    if not slope > 0:
        raise SizingError("step 3: the typical corner's drift does not move with R2")
    move = -math.copysign(0.5 * (drifts[worst[0]] - drifts[worst[1]]) / slope,
                          zero_sweeps[worst[0]].tilt)
    minimax, steps = secant(balance, zero, zero + move, BALANCE_MAX, RECENTRE_SWEEPS,
                            f"step 3: the drift of {worst[0]} less that of {worst[1]}")
    return worst, steps, on_grid(minimax)


def tune(spec, core, evaluate, rppd, drift_band=None):
    # evaluate takes (folder, Point, Corner) jobs and returns a Sweep for each;
    # drift_band is the drift that the prediction must meet, the limit by default
    drift_band = spec.drift_max if drift_band is None else drift_band
    typical = spec.typical
    total = divider_total(spec, core, rppd)
    limit = spec.resistor.odd_units_max
    ra, rb = divider(spec.output.vref_target / core.vb - 1.0, total, limit)

    def point(units):
        return search_point(units, rppd, core.unit_w, core.unit_l, ra, rb)

    # Step 3, then every corner at that R2
    zero, history = zero_tilt(spec, core, evaluate, point)
    sweeps = evaluate([(f"step3/corners/{corner.name}", point(zero), corner)
                       for corner in spec.corners])
    zero_sweeps = {sweep.corner: sweep for sweep in sweeps}
    worst, recentring, minimax = (), (), None
    if max(sweep.drift for sweep in sweeps) > RECENTRE_SHARE * drift_band:
        worst, recentring, minimax = recentre(spec, evaluate, point, zero, zero_sweeps,
                                              history)
    chosen = minimax if minimax is not None else zero

    # Step 6, the divider from the zero-drift VB at 27 C
    base = evaluate([("step3/chosen", point(chosen), typical)])[0]
    vb_effective = base.vref_room / (1.0 + ra.units / rb.units)
    ratio = rounded(spec.output.vref_target / vb_effective - 1.0)

    # Step 4, unit sections, then VREF confirmed once and corrected once
    r2 = r2_split(chosen, spec.resistor.r2_units_max, limit)
    ra, rb = divider(ratio, total, limit)
    confirmed = evaluate([("step6/confirm", realised_point(r2, ra, rb), typical)])[0]
    corrected = None
    if abs(confirmed.vref_room - spec.output.vref_target) > VREF_MISS:
        seen = confirmed.vref_room / (1.0 + ra.units / rb.units)
        corrected = rounded(spec.output.vref_target / seen - 1.0)
        ra, rb = divider(corrected, total, limit)

    final = evaluate([(f"step4/corners/{corner.name}", realised_point(r2, ra, rb), corner)
                      for corner in spec.corners])
    return Tuning(
        r2_step2=rounded(core.gain / 2.0 * core.r1_units), secant=tuple(history),
        r2_zero=zero, zero_sweeps=zero_sweeps, worst=worst, recentring=tuple(recentring),
        r2_minimax=minimax, r2_chosen=chosen,
        vb_effective=rounded(vb_effective), ratio=ratio, r2=r2, ra=ra, rb=rb,
        vref_confirmed=confirmed.vref_room, corrected=corrected,
        final={sweep.corner: sweep for sweep in final}, typical=typical.name,
        drift_band=drift_band)


# ============================================================================
# Figures of the description and of the Monte Carlo report
# ============================================================================

def figures(tuning, core):
    trim = design.trim_units(TRIM_CODE)
    trim_terms = design.trim_spread_terms(TRIM_CODE)
    typical = tuning.final[tuning.typical]
    return {
        "trim_code":         TRIM_CODE,
        "r2_step2_units":    tuning.r2_step2,
        "r2_zero_units":     tuning.r2_zero,
        "r2_minimax_units":  tuning.r2_minimax,
        "r2_units":          rounded(tuning.r2_units),
        "r2_fixed_units":    tuning.r2.whole,
        "r2_odd_series":     tuning.r2.odd.series,
        "r2_odd_parallel":   tuning.r2.odd.parallel,
        "r2_residual_units": rounded(tuning.residual),
        "r2_spread_units":   rounded(design.spread_units(
            tuning.r2_units, tuning.r2.spread_terms() + trim_terms)),
        "trim_units":        trim,
        "ra_units":          rounded(tuning.ra.units),
        "rb_units":          rounded(tuning.rb.units),
        "ra_spread_units":   rounded(design.spread_units(tuning.ra.units,
                                                         tuning.ra.spread_terms())),
        "rb_spread_units":   rounded(design.spread_units(tuning.rb.units,
                                                         tuning.rb.spread_terms())),
        "divider_ratio":     tuning.ratio,
        "gain":              rounded(2.0 * tuning.r2_units / core.r1_units),
        "vb":                rounded(typical.vb_room),
        "vb_effective":      tuning.vb_effective,
        "vref_27":           rounded(typical.vref_room),
        "mirror_vov":        rounded(typical.overdrive),
        "mirror_gm_over_id": rounded(typical.gm_over_id),
        "drift_ppm":         {name: rounded(sweep.drift)
                              for name, sweep in sorted(tuning.final.items())},
    }


def described(tuning, core):
    return design.Reference(r2=tuning.r2, ra=tuning.ra, rb=tuning.rb,
                            figures=figures(tuning, core))


def mc_figures(description):
    # the budget inputs that pocogap mc-report reads, from the sized description
    try:
        cells = description["cells"]
        core = cells["brokaw_core"]["sizing"]
        cell = cells[design.REFERENCE_CELL]
        sized = cell["sizing"]
        unit = cell["resistor"]["params"]
        mirror = [device for device in cell["devices"] if device["name"] == "MPA"][0]["params"]
        return {
            "kit":           description["kit"],
            "qa_count":      core["qa_count"],
            "emitter_ratio": core["qb_count"] // core["qa_count"],
            "gain":          sized["gain"],
            "vb":            sized["vb"],
            "unit_w":        float(design.spice_length(unit["w"])),
            "unit_l":        float(design.spice_length(unit["l"])),
            "r1_units":      core["r1_units"],
            "r2_units":      sized["r2_spread_units"],
            "ra_units":      sized["ra_spread_units"],
            "rb_units":      sized["rb_spread_units"],
            "mirror_w":      float(design.spice_length(mirror["w"])),
            "mirror_l":      float(design.spice_length(mirror["l"])),
            "mirror_vov":    sized["mirror_vov"],
        }
    except (KeyError, IndexError, TypeError, ZeroDivisionError) as error:
        raise design.DesignError(f"the description lacks a Monte Carlo figure ({error!r})") \
            from None


# ============================================================================
# Report
# ============================================================================

def _odd(section):
    return f"{section.series}/{section.parallel}" if section else "none"


def tuning_report(tuning, spec, core, spread, run):
    unit = core.unit_ohms
    typical = tuning.final[tuning.typical]
    band = spec.drift_max if tuning.drift_band is None else tuning.drift_band
    share = RECENTRE_SHARE * band
    realised = f"realised as {tuning.r2_units:.4f} units at code {TRIM_CODE} (Section 7)"
    step2_error = (tuning.r2_step2 - tuning.r2_zero) / tuning.r2_zero
    lines = [
        "## 4 Temperature sweep of the whole cell", "",
        f"Step 3 sweeps the whole brokaw cell from {SWEEP_START:g} C to {SWEEP_STOP:g} C in "
        f"{SWEEP_STEP:g} C steps at the typical corner, with EN high, VSENSE joined to VREF "
        f"and the trim at code {TRIM_CODE}. R2 is made of fixed units and one rppd section "
        f"of the unit's width cut to the length that the search asks for. R2 was moved by "
        f"secant steps from the value of step 2 until VREF(125 C) - VREF(-40 C) was within "
        f"{1e6 * DIFFERENCE_MAX:g} uV of zero, as listed in the following table. The runs "
        f"lie in {run}/step3.", ""]
    lines += markdown_table(("Sweep", "R2", "R2", "VREF(125 C) - VREF(-40 C)"),
                    [(index + 1, f"{units:.4f} units", f"{units * unit:.0f} ohm",
                      f"{1e6 * value:+.1f} uV")
                     for index, (units, value) in enumerate(tuning.secant)])
    lines += ["",
              f"R2 for zero difference is {tuning.r2_zero:.2f} units "
              f"({tuning.r2_zero * unit:.0f} ohm), rounded to {UNITS_GRID:g} unit. This is "
              f"a target, and the cell's R2 is {realised}. Step 2 gave "
              f"{tuning.r2_step2:.3f} units from the VBE slope, {100 * step2_error:+.1f}% "
              f"from the value of step 3.", "",
              "## 5 Corners", "",
              f"Every locked corner was swept at {tuning.r2_zero:.2f} units. The drift is "
              f"taken by the box method, the spread of VREF over the sweep divided by VREF at "
              f"27 C and by {SWEEP_STOP - SWEEP_START:g} C, and the tilt is VREF(125 C) - "
              f"VREF(-40 C) divided the same way. The figures are listed in the following "
              f"table.", ""]
    lines += markdown_table(("Corner", "VREF at 27 C", "Tilt", "Drift"),
                    [(name, f"{sweep.vref_room:.4f} V", f"{sweep.tilt:+.2f} ppm/C",
                      f"{sweep.drift:.2f} ppm/C")
                     for name, sweep in tuning.zero_sweeps.items()])
    worst = max(tuning.zero_sweeps.values(), key=lambda sweep: sweep.drift)
    lines.append("")
    if tuning.r2_minimax is None:
        lines += [f"The worst corner is {worst.corner} with {worst.drift:.2f} ppm/C, within "
                  f"{100 * RECENTRE_SHARE:g}% of the {band:g} ppm/C drift band "
                  f"({share:g} ppm/C), so R2's target was not re-centred and stays at "
                  f"{tuning.r2_zero:.2f} units, {realised}.", ""]
    else:
        lines += [f"The worst corner is {worst.corner} with {worst.drift:.2f} ppm/C, past "
                  f"{100 * RECENTRE_SHARE:g}% of the {band:g} ppm/C drift band "
                  f"({share:g} ppm/C). R2 was therefore re-centred by secant steps until the "
                  f"drifts of the two worst corners, {tuning.worst[0]} and {tuning.worst[1]}, "
                  f"were within {BALANCE_MAX:g} ppm/C of each other, as listed in the "
                  f"following table.", ""]
        lines += markdown_table(("Step", "R2",
                                 f"Drift of {tuning.worst[0]} less {tuning.worst[1]}"),
                        [(index + 1, f"{units:.4f} units", f"{value:+.2f} ppm/C")
                         for index, (units, value) in enumerate(tuning.recentring)])
        lines += ["", f"Both values are kept: {tuning.r2_zero:.2f} units for zero tilt at "
                  f"the typical corner and {tuning.r2_minimax:.2f} units for the minimax of "
                  f"the two worst corners, which step 4 realises as {tuning.r2_units:.4f} "
                  f"units at code {TRIM_CODE}.", ""]

    realised_ratio = tuning.ra.units / tuning.rb.units
    total = spec.output.vref_target / spec.output.divider_current / unit
    miss = typical.vref_room - spec.output.vref_target
    lines += ["## 6 Divider", "",
              f"VB at 27 C, taken as VREF / (1 + Ra/Rb) in step 3's deck of the typical corner "
              f"with R2 at its target of {tuning.r2_chosen:.2f} units, is "
              f"{tuning.vb_effective:.5f} V, so Ra/Rb = "
              f"{spec.output.vref_target:g} V / VB - 1 = {tuning.ratio:.5f}. Ra and Rb carry "
              f"about {1e6 * spec.output.divider_current:g} uA at {spec.output.vref_target:g} V, "
              f"which sets their sum near {total:.1f} units. Rb is a whole number of units "
              f"within {DIVIDER_SPAN} of its share, and Ra carries an odd section, chosen "
              f"together for the ratio nearest the target among the pairs that place in the "
              f"two divider rows. "
              f"The realised Ra/Rb is {realised_ratio:.5f}.", ""]
    if tuning.corrected is not None:
        lines += [f"The first realised cell gave VREF = {tuning.vref_confirmed:.4f} V at 27 C, "
                  f"more than {1e3 * VREF_MISS:g} mV from the target, because the divider's "
                  f"Thevenin resistance carries base current. Ra/Rb was therefore set once more "
                  f"from that VREF, to {tuning.corrected:.5f}, and the final cell gives "
                  f"{typical.vref_room:.4f} V ({1e3 * miss:+.2f} mV).", ""]
    else:
        lines += [f"The realised cell gives VREF = {typical.vref_room:.4f} V at 27 C at the "
                  f"typical corner, {1e3 * miss:+.2f} mV from the target, within "
                  f"{1e3 * VREF_MISS:g} mV, so no correction was needed.", ""]

    trim = design.trim_units(TRIM_CODE)
    lines += ["## 7 Unit sections", "",
              f"R1, R2, Ra, Rb and the nulling resistor RZ are made of the one rppd unit of "
              f"{unit:.6g} ohm (w {1e6 * core.unit_w:g} um, l {1e6 * core.unit_l:g} um). An "
              f"odd section a/b is a units in series of b in parallel, with a and b up to "
              f"{spec.resistor.odd_units_max}, as the chapter \"Bandgap References\" describes "
              f"after its Fig. 7-5. R2 holds the fixed units of the core, the odd section from "
              f"ER to T3 and the trim sections, which give {trim:g} unit at code {TRIM_CODE}. "
              f"The realised values are listed in the following table.", ""]
    lines += markdown_table(("Resistor", "Whole units", "Odd section", "Units", "Ohm",
                             "Target", "Residual"), [
        ("R1", core.r1_units, "none", f"{core.r1_units}", f"{core.r1_units * unit:.0f}",
         "", ""),
        ("R2", tuning.r2.whole, f"{_odd(tuning.r2.odd)}, trim {trim:g}",
         f"{tuning.r2_units:.4f}", f"{tuning.r2_units * unit:.0f}",
         f"{tuning.r2_chosen:.2f}", f"{tuning.residual:+.4f} units"),
        ("Ra", tuning.ra.whole, _odd(tuning.ra.odd), f"{tuning.ra.units:.4f}",
         f"{tuning.ra.units * unit:.0f}", f"{tuning.ratio_target * tuning.rb.units:.4f}",
         f"{tuning.ra.units - tuning.ratio_target * tuning.rb.units:+.4f} units"),
        ("Rb", tuning.rb.whole, _odd(tuning.rb.odd), f"{tuning.rb.units:.4f}",
         f"{tuning.rb.units * unit:.0f}", "", ""),
        ("RZ", spec.compensation.nulling_units, "none", f"{spec.compensation.nulling_units}",
         f"{spec.compensation.nulling_units * unit:.0f}", "", "")])

    lines += ["", "## 8 Realised cell", "",
              f"The realised cell was swept once more at every corner, with the results of "
              f"the following table. The runs lie in {run}/step4.", ""]
    lines += markdown_table(("Corner", "VREF at 27 C", "Least", "Greatest", "Drift"),
                    [(name, f"{sweep.vref_room:.4f} V", f"{min(sweep.vref):.4f} V",
                      f"{max(sweep.vref):.4f} V", f"{sweep.drift:.2f} ppm/C")
                     for name, sweep in tuning.final.items()])

    lines += ["", f"## 9 Spread budget at {spread.temperature:g} C", "",
              f"The whole-cell budget of VREF's sigma/mean was worked again with the sized "
              f"figures: G = {2 * tuning.r2_units / core.r1_units:.3f}, k = {core.qa_count}, "
              f"VB = {typical.vb_room:.4f} V, the mirror of {1e6 * spec.devices['mirror'].width:g} "
              f"um by {1e6 * spec.devices['mirror'].length:g} um at {typical.overdrive:.3f} V of "
              f"overdrive (MPA at 27 C at the typical corner), and the units of R2, Ra and Rb "
              f"counted as series units of equal spread. The mirror's gm/I is taken as 2/Vov = "
              f"{2 / typical.overdrive:.2f} /V, against {typical.gm_over_id:.2f} /V read from "
              f"MPA in the same run. The terms are listed in the following table.", ""]
    lines += markdown_table(("Term", "Sigma/mean"), [
        ("HBT area", f"{100 * spread.hbt:.3f} %"),
        ("R2/R1 ratio", f"{100 * spread.ratio:.3f} %"),
        ("Load mirror", f"{100 * spread.mirror:.3f} %"),
        ("Divider", f"{100 * spread.divider:.3f} %"),
        ("Total", f"{100 * spread.total:.3f} % (3 sigma {300 * spread.total:.2f} %)")])
    lines += ["", f"The limit is sigma/mean {100 * spec.spread_max:.4g}%.", ""]
    return "\n".join(lines)
