# ----------------------------------------------------------------------------
# placement.py   common-centroid placement of the core devices
# ----------------------------------------------------------------------------

# Imported inside KLayout's own Python, so only the standard library is used.


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be a whole number, not {value!r}")
    if value < 1:
        raise ValueError(f"{name} must be at least 1, not {value}")
    return value


# ============================================================================
# HBT array
# ============================================================================

def block_shape(sites):
    """Rows and columns of the most nearly square block of exactly `sites`."""
    rows = max(divisor for divisor in range(1, int(sites ** 0.5) + 1)
               if sites % divisor == 0)
    return rows, sites // rows


def _mirror(site, rows, columns):
    return rows - 1 - site[0], columns - 1 - site[1]


def _distance(first, second):
    return (first[0] - second[0]) ** 2 + (first[1] - second[1]) ** 2


def _closest(sites):
    sites = sorted(sites)
    return min((_distance(first, second)
                for index, first in enumerate(sites) for second in sites[index + 1:]),
               default=0)


def _lattice(rows, columns, count):
    # One site in every (sites / count) along a slanted line, as in a rank-1
    # lattice; the slant and offset with the widest spacing win.
    period = rows * columns // count
    best, best_spacing = None, -1
    for transposed in (False, True):
        for slant in range(period):
            for offset in range(period):
                taken = {(row, column)
                         for row in range(rows) for column in range(columns)
                         if ((row + slant * column if transposed else slant * row + column)
                             - offset) % period == 0}
                if len(taken) != count:
                    continue
                if any(_mirror(site, rows, columns) not in taken for site in taken):
                    continue
                spacing = _closest(taken)
                if spacing > best_spacing:
                    best, best_spacing = taken, spacing
    return best


def _greedy(rows, columns, count):
    # Point-symmetric pairs, each as far as possible from the sites already taken
    taken = []
    if count % 2:
        taken.append((rows // 2, columns // 2))
    pairs = [(site, _mirror(site, rows, columns)) for site in
             ((row, column) for row in range(rows) for column in range(columns))
             if site < _mirror(site, rows, columns)]

    while len(taken) < count:
        best, best_score = None, -1
        for site, image in pairs:
            if site in taken:
                continue
            score = min([_distance(site, image)]
                        + [_distance(site, other) for other in taken]
                        + [_distance(image, other) for other in taken])
            if score > best_score:
                best, best_score = (site, image), score
        taken.extend(best)
    return set(taken)


def hbt_rows(qa_count, ratio):
    """Rows of the HBT array, bottom row first, A and B inside a ring of D."""
    _count(qa_count, "qa_count")
    _count(ratio, "ratio")
    sites = qa_count * (1 + ratio)
    if qa_count % 2 and sites % 2 == 0:
        raise ValueError(f"{qa_count} QA among {sites} sites cannot be placed "
                         f"point-symmetrically, since the block has no centre site")

    rows, columns = block_shape(sites)
    taken = _lattice(rows, columns, qa_count) or _greedy(rows, columns, qa_count)
    ring = "D" * (columns + 2)
    block = ["D" + "".join("A" if (row, column) in taken else "B"
                           for column in range(columns)) + "D"
             for row in range(rows)]
    return [ring] + block + [ring]


# ============================================================================
# Resistor row
# ============================================================================

def resistor_units(r1_units, r2_units):
    """Left-to-right unit sections of the R1 and R2 row, dummies at both ends."""
    _count(r1_units, "r1_units")
    _count(r2_units, "r2_units")
    side = ["R2"] * (r2_units // 2)
    if r2_units % 2 == 0:
        middle = ["R1"] * r1_units
    elif r1_units % 2 == 0:
        # The odd R2 unit sits in the middle of R1, so both centroids stay on
        # the row's centre.
        half = ["R1"] * (r1_units // 2)
        middle = half + ["R2"] + half
    else:
        raise ValueError(f"{r1_units} R1 and {r2_units} R2 units, both odd, have "
                         f"no common-centroid order in one row")
    return ["D"] + side + middle + side + ["D"]
