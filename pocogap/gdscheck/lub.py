# ----------------------------------------------------------------------------
# lub.py   latch-up rule LU.b, N+ Activ to pSD tie
# ----------------------------------------------------------------------------

import math

import klayout.db as db

from pocogap.gdscheck.gds import read_cell, region, where

# ============================================================================
# Rule and layers
# ============================================================================

# LU_b in the kit's sg13g2_tech_default.json
LIMIT_UM = 20.0

# The distances are measured on a grid of 0.01 nm, so that rounding the
# grown ties to the grid costs no more than the resolution asked for.
FINE_UM      = 1e-5
RESOLUTION   = 25        # 0.25 nm, width of the final bracket
SAGITTA      = 10        # 0.1 nm, finest sagitta of the circle polygon
BUCKET       = 500000    # 5 um, bucket of the tie edge index
MOST_SIDES   = 16384


# ============================================================================
# Derived layers
# ============================================================================

# The derivation follows ihp-sg13g2.drc and feol/7_2_latchup.drc of the kit:
#   pwell     = CHIP not PWell.block not NWell not (DigiSub rim of 1 nm)
#   nactiv    = Activ not (pSD or nSD.block)
#   ptap      = Activ and pSD and pwell
#   nact_fet  = nactiv and pwell
# CHIP is the extent of the layout, taken here as the bounding box of the cell.
# The deck names neither nBuLay nor TRANS in LU.b, so neither is used here.
# By this derivation the collector Activ of an npn13G2 (outside nSD.block and
# pSD) is N+ in the p-well, and the Activ ring of the device is a tie.
#
# The deck itself grows ptap by 40 octagon steps of 0.5 um and flags only the
# nact_fet polygons that touch none of the grown ties. This check is stricter
# on purpose. The rule text asks for any portion of N+ Activ, so the Euclidean
# distance of every point is measured and the farthest one is judged.

def derive(layout, cell):
    """(N+ Activ in the p-well, pSD ties in the p-well) as merged regions."""
    activ = region(layout, cell, "Activ")
    psd = region(layout, cell, "pSD", required=False)
    nwell = region(layout, cell, "NWell", required=False)
    nsd_block = region(layout, cell, "nSD.block", required=False)
    pwell_block = region(layout, cell, "PWell.block", required=False)
    digisub = region(layout, cell, "DigiSub", required=False)

    one_nm = max(1, round(0.001 / layout.dbu))
    digisub_rim = digisub - digisub.sized(-one_nm)
    pwell = db.Region(cell.bbox()) - pwell_block - nwell - digisub_rim

    nactiv = activ - (psd + nsd_block)
    ptap = (activ & psd) & pwell
    nact_fet = nactiv & pwell
    return nact_fet, ptap


# ============================================================================
# Point to tie distance
# ============================================================================

class TieEdges:
    """Tie edges in square buckets, for the distance of single points."""

    def __init__(self, ties):
        self.buckets = {}
        for polygon in ties.each():
            for edge in polygon.each_edge():
                segment = (edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                box = edge.bbox()
                for i in range(box.left // BUCKET, box.right // BUCKET + 1):
                    for j in range(box.bottom // BUCKET, box.top // BUCKET + 1):
                        self.buckets.setdefault((i, j), []).append(segment)
        self.columns = (min(i for i, _ in self.buckets), max(i for i, _ in self.buckets))
        self.rows = (min(j for _, j in self.buckets), max(j for _, j in self.buckets))

    @staticmethod
    def ring(ci, cj, ring):
        if ring == 0:
            yield ci, cj
            return
        for i in range(ci - ring, ci + ring + 1):
            yield i, cj - ring
            yield i, cj + ring
        for j in range(cj - ring + 1, cj + ring):
            yield ci - ring, j
            yield ci + ring, j

    def distance(self, x, y):
        ci, cj = x // BUCKET, y // BUCKET
        reach = max(abs(ci - self.columns[0]), abs(ci - self.columns[1]),
                    abs(cj - self.rows[0]), abs(cj - self.rows[1]))
        best = math.inf
        for ring in range(reach + 1):
            for key in self.ring(ci, cj, ring):
                for segment in self.buckets.get(key, ()):
                    best = min(best, segment_distance(x, y, *segment))
            # Buckets outside this ring lie at least ring buckets away.
            if best <= ring * BUCKET:
                break
        return best


def segment_distance(x, y, x1, y1, x2, y2):
    dx, dy = x2 - x1, y2 - y1
    length2 = dx * dx + dy * dy
    if length2 == 0:
        return math.hypot(x - x1, y - y1)
    t = max(0.0, min(1.0, ((x - x1) * dx + (y - y1) * dy) / length2))
    return math.hypot(x - x1 - t * dx, y - y1 - t * dy)


# ============================================================================
# Covering by grown ties
# ============================================================================

def circle(radius, sagitta):
    """(polygon inscribed in a circle, its sagitta), with a vertex on each axis."""
    radius = max(radius, 1.0)
    ratio = min(1.0, sagitta / radius)
    sides = math.ceil(math.pi / math.acos(1.0 - ratio))
    sides = min(MOST_SIDES, max(8, 4 * math.ceil(sides / 4)))
    points = [db.Point(round(radius * math.cos(2 * math.pi * k / sides)),
                       round(radius * math.sin(2 * math.pi * k / sides)))
              for k in range(sides)]
    return db.Polygon(points), radius * (1.0 - math.cos(math.pi / sides))


def uncovered(area, ties, edges, distance, sagitta):
    """(part of area farther than distance from ties, sagitta of the circle)."""
    shape, true_sagitta = circle(distance, sagitta)

    # Sweep the circle along each tie edge. Region.minkowski_sum gives the
    # same region but is several hundred times slower on a tie ring.
    grown = db.Region([shape.minkowski_sum(edge, False) for edge in edges])
    return area - (grown + ties), true_sagitta


# ============================================================================
# Farthest point
# ============================================================================

class Area:
    """One merged N+ polygon and a bracket of its farthest tie distance."""

    def __init__(self, polygon, edges):
        self.polygon = polygon
        points = list(polygon.each_point_hull())
        for hole in range(polygon.holes()):
            points += list(polygon.each_point_hole(hole))
        distances = [edges.distance(point.x, point.y) for point in points]

        # Lower bound at a vertex, upper bound from the 1/1 slope of a distance
        self.low, self.point = max(zip(distances, points), key=lambda pair: pair[0])
        self.high = min(distance + max(point.distance(other) for other in points)
                        for distance, point in zip(distances, points))

    def measure(self, ties, floor, limit):
        """Narrows the bracket. False where the area is no farther than floor."""
        if self.high <= floor:
            return False
        window = self.polygon.bbox().enlarged(math.ceil(self.high) + 2)
        near = ties & db.Region(window)
        edges = [edge for polygon in near.each() for edge in polygon.each_edge()]
        area = db.Region(self.polygon)

        # Try the limit first, so that the bracket never straddles it. Then
        # try the worst distance so far, which drops every area that cannot
        # beat it by more than the resolution.
        trials = [limit, floor + RESOLUTION]
        while True:
            if trials:
                distance = trials.pop(0)
                if not self.low <= distance < self.high:
                    continue
            elif self.high - self.low > RESOLUTION:
                distance = (self.low + self.high) / 2
            else:
                return True

            wanted = max(SAGITTA, (self.high - self.low) / 8)
            remainder, sagitta = uncovered(area, near, edges, distance, wanted)
            if remainder.is_empty():
                self.high = distance
                if distance <= floor + RESOLUTION:
                    return False
            else:
                self.low = max(self.low, distance - sagitta)
                largest = max(remainder.each(), key=lambda polygon: polygon.area())
                self.point = largest.bbox().center()


def farthest(nplus, ties, limit):
    """(distance, point, bound) of the N+ point farthest from the ties.

    Lengths are in grid units. The bound is never below the distance of any
    N+ point, so the rule is judged on it."""
    edges = TieEdges(ties)
    areas = [Area(polygon, edges) for polygon in nplus.each()]
    floor = max(area.low for area in areas)
    worst = None
    for area in sorted(areas, key=lambda area: -area.high):
        if not area.measure(ties, floor, limit):
            continue
        if worst is None or area.low + area.high > worst.low + worst.high:
            worst = area
        floor = max(floor, area.low)

    # Every area was settled by its vertex bounds alone
    if worst is None:
        worst = max(areas, key=lambda area: area.low)
    bound = max(area.high for area in areas)
    return (worst.low + worst.high) / 2, worst.point, bound


# ============================================================================
# Check
# ============================================================================

def run(gds_path, cell_name, description_path=None):
    layout, cell = read_cell(gds_path, cell_name)
    nplus, ties = derive(layout, cell)

    lines = [f"LU.b on {cell_name} ({gds_path})",
             f"  N+ Activ in the p-well    {nplus.count()} areas, "
             f"{nplus.area() * layout.dbu ** 2:.1f} um2",
             f"  pSD ties in the p-well    {ties.count()} areas",
             f"  limit                     {LIMIT_UM:.3f} um"]

    if nplus.is_empty():
        lines.append("  no N+ Activ in the p-well, so nothing is subject to LU.b")
        lines.append("LU.b passed")
        return "\n".join(lines), True

    if ties.is_empty():
        box = nplus.bbox()
        lines.append(f"  no pSD tie in the p-well at all, N+ Activ spans "
                     f"{where(layout, box.p1)} to {where(layout, box.p2)}")
        lines.append("LU.b violated")
        return "\n".join(lines), False

    fine = db.ICplxTrans(layout.dbu / FINE_UM)
    distance, point, bound = farthest(nplus.transformed(fine), ties.transformed(fine),
                                      round(LIMIT_UM / FINE_UM))
    passed = bound <= round(LIMIT_UM / FINE_UM)
    lines.append(f"  farthest N+ Activ         {distance * FINE_UM:.3f} um from a tie, "
                 f"at ({point.x * FINE_UM:.3f}, {point.y * FINE_UM:.3f}) um")
    lines.append("LU.b passed" if passed else "LU.b violated")
    return "\n".join(lines), passed
