# ----------------------------------------------------------------------------
# routing.py   resistor joints and track levels of the core
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library is used.

from pocogap.design import series_nets
from pocogap.layout.description import DUMMY, GROUND

BOTTOM = "bottom"
TOP = "top"


def resistor_terminals(units, strings):
    """(unit index, end, net) for both ends of every unit section.

    A string enters its first unit at the bottom and snakes through its units
    in left-to-right order; inner joints are named as in the netlist (R2_3).
    """
    terminals = []
    for index, unit in enumerate(units):
        if unit == DUMMY:
            terminals += [(index, BOTTOM, GROUND), (index, TOP, GROUND)]
    for string in strings:
        joints = series_nets(units, string.name, string.start, string.end)
        for order, (index, start, end) in enumerate(joints):
            entry, exit_ = (BOTTOM, TOP) if order % 2 == 0 else (TOP, BOTTOM)
            terminals += [(index, entry, start), (index, exit_, end)]
    return sorted(terminals, key=lambda terminal: (terminal[0], terminal[1]))


def track_levels(spans, spacing):
    """Level of each net so that spans on one level keep `spacing` apart.

    spans maps a net to (left, right); level 0 is the one nearest the units.
    """
    ends = []
    levels = {}
    for net, (left, right) in sorted(spans.items(), key=lambda item: (item[1], item[0])):
        for level, end in enumerate(ends):
            if end + spacing <= left:
                ends[level] = right
                levels[net] = level
                break
        else:
            levels[net] = len(ends)
            ends.append(right)
    return levels


# ============================================================================
# Channels of the full cell
# ============================================================================

BELOW = 0            # stubs only from the block under the channel
BOTH = 1
ABOVE = 2


def band_of(sides):
    """Band of a net from the sides its stubs enter the channel from."""
    if sides == {"below"}:
        return BELOW
    if sides == {"above"}:
        return ABOVE
    return BOTH


def channel_levels(spans, bands, spacing):
    """Track level of each net, with every net that rises from below under
    every net that drops from above, so that their stubs never meet."""
    levels = {}
    base = 0
    for band in (BELOW, BOTH, ABOVE):
        chosen = {net: span for net, span in spans.items() if bands[net] == band}
        if not chosen:
            continue
        local = track_levels(chosen, spacing)
        levels.update({net: base + level for net, level in local.items()})
        base += max(local.values()) + 1
    return levels


def stub_clashes(stubs, levels, pitch):
    """Pairs of stubs of different nets that would overlap in one channel.

    stubs are (net, x, side) with side "below" or "above"; a stub from below
    reaches up to its net's level and one from above down to its own.
    """
    clashes = []
    rising = [stub for stub in stubs if stub[2] == "below"]
    falling = [stub for stub in stubs if stub[2] == "above"]
    for low in rising:
        for high in falling:
            if low[0] != high[0] and abs(low[1] - high[1]) < pitch \
                    and levels[high[0]] <= levels[low[0]]:
                clashes.append((low, high))
    return clashes
