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
