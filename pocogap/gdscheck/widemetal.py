# ----------------------------------------------------------------------------
# widemetal.py   spacing beside wide metal lines
# ----------------------------------------------------------------------------

import klayout.db as db

from pocogap.gdscheck.gds import GdsCheckError, microns, read_cell, region

# ============================================================================
# Rules
# ============================================================================

# Values and their reading follow the kit deck (rule_decks/beol/5_16_metal1.drc,
# 5_17_metaln.drc, 5_25_topmetal2.drc with sg13g2_tech_default.json). The wide
# part of a layer is its opening by half the width, so a line of exactly the
# width drops out and only a strictly wider one counts. Its separation to the
# whole layer is then measured with projection metrics and a minimum
# projection of the run plus 1 nm, so the parallel run must also be strictly
# longer. Shielding is off, unlike the deck's default: with it on, the metal
# edge that lies on each wide edge hides two wide lines facing each other,
# and a notch between two wide arms of one polygon. Only the drawing datatype of each metal is read
# (8/0, 10/0, 30/0, 50/0, 67/0, 134/0), as in the deck. TopMetal2 is the
# recommended rule TM2.bR, whose wide part leaves out the inductor layer IND.

LOWER_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

#    rule       layers                                        space  width    run
RULES = (
    ("M1.e",    ("Metal1",),                                   0.22,  0.30,   1.0),
    ("Mn.e",    ("Metal2", "Metal3", "Metal4", "Metal5"),      0.24,  0.39,   1.0),
    ("M1/Mn.f", LOWER_METALS,                                  0.60, 10.00,  10.0),
    ("TM2.bR",  ("TopMetal2",),                                5.00,  5.00,  50.0),
)

# Spacings are searched out to 2 um beyond the rule, so a passing layer
# still reports its closest wide-line neighbour.
SEARCH_MARGIN = 2.0


# ============================================================================
# Measurement
# ============================================================================

def _dbu(layout, value):
    return int(round(value / layout.dbu))


def _layer(layout, cell, name):
    """Merged region of a layer, or None where the cell has none of it."""
    try:
        metal = region(layout, cell, name, required=False)
    except RuntimeError as error:
        raise GdsCheckError(f"layer {name}: unreadable ({str(error).splitlines()[0]})") from None
    return metal if not metal.is_empty() else None


def wide_part(layout, metal, width):
    half = _dbu(layout, width / 2)
    return metal.sized(-half).sized(half)


def spacings(layout, metal, wide, run, search):
    """Edge pairs between the layer and its wide part over a run longer than run."""
    return metal.separation_check(
        wide, _dbu(layout, search), False, db.Metrics.Projection, None,
        _dbu(layout, run + 0.001), None, False)


def measure(layout, metal, rule, inductor=None):
    """(smallest spacing in um, location in um, count below the rule) or a reason."""
    _, _, space, width, run = rule
    wide = wide_part(layout, metal if inductor is None else metal - inductor, width)
    if wide.is_empty():
        return f"no line wider than {width:g} um"

    search = space + SEARCH_MARGIN
    pairs = list(spacings(layout, metal, wide, run, search).each())
    if not pairs:
        return f"no neighbour within {search:g} um over a run above {run:g} um"

    limit = _dbu(layout, space)
    closest = min(pairs, key=lambda pair: (pair.distance(), pair.bbox().center().x,
                                           pair.bbox().center().y))
    centre = closest.bbox().center()
    location = (microns(layout, centre.x), microns(layout, centre.y))
    below = sum(1 for pair in pairs if pair.distance() < limit)
    return microns(layout, closest.distance()), location, below


# ============================================================================
# Check
# ============================================================================

def results(layout, cell):
    """{(rule, layer): measure() result, or None for an absent layer}."""
    metals = {name: _layer(layout, cell, name) for name in LOWER_METALS + ("TopMetal2",)}
    if all(metal is None for metal in metals.values()):
        raise GdsCheckError(f"cell {cell.name} contains no metal")
    inductor = region(layout, cell, "IND", required=False)

    found = {}
    for rule in RULES:
        for layer in rule[1]:
            metal = metals[layer]
            if metal is None:
                found[rule[0], layer] = None
            else:
                found[rule[0], layer] = measure(layout, metal, rule,
                                                inductor if layer == "TopMetal2" else None)
    return found


def run(gds_path, cell_name, description_path=None):
    layout, cell = read_cell(gds_path, cell_name)
    found = results(layout, cell)

    lines = [f"wide_metal  {cell_name}  spacing beside wide metal (kit rules M1.e, Mn.e, "
             f"M1.f/Mn.f, TM2.bR)",
             f"{'rule':<9}{'layer':<11}{'min':>6}{'wide >':>8}{'run >':>7}  result"]
    passed = True
    for name, layers, space, width, length in RULES:
        for layer in layers:
            head = f"{name:<9}{layer:<11}{space:>6.2f}{width:>8.2f}{length:>7.1f}  "
            result = found[name, layer]
            if result is None:
                lines.append(head + "absent")
                continue
            if isinstance(result, str):
                lines.append(head + result)
                continue
            spacing, (x, y), below = result
            if below:
                passed = False
                verdict = f"FAIL, {below} below the rule"
            else:
                verdict = "pass"
            lines.append(head + f"{spacing:.3f} um at ({x:.3f}, {y:.3f}) um  {verdict}")

    lines.append("wide_metal: " + ("pass" if passed else "FAIL"))
    return "\n".join(lines), passed
