# ----------------------------------------------------------------------------
# lef.py   LEF abstract of a drawn block
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library is used.
# Coordinates come in nm and are written in um with three decimals.

METAL_NAMES = {
    (8, 0):   "Metal1",
    (10, 0):  "Metal2",
    (30, 0):  "Metal3",
    (50, 0):  "Metal4",
    (67, 0):  "Metal5",
    (126, 0): "TopMetal1",
    (134, 0): "TopMetal2",
}


def _um(nanometres):
    return f"{nanometres / 1000:.3f}"


def _rect(box):
    left, bottom, right, top = box
    return f"RECT {_um(left)} {_um(bottom)} {_um(right)} {_um(top)} ;"


def _layer_blocks(shapes, indent):
    lines = []
    for layer in sorted(shapes, key=lambda name: list(METAL_NAMES.values()).index(name)):
        lines.append(f"{indent}LAYER {layer} ;")
        lines += [f"{indent}  {_rect(box)}" for box in sorted(shapes[layer])]
    return lines


def lef_text(cell, size, pins, obstructions, ground="VSS"):
    """LEF 5.8 of one block.

    size is (width, height); pins is a list of (name, {layer: [box]}) in port
    order; obstructions is {layer: [box]}; a box is (left, bottom, right, top).
    """
    width, height = size
    lines = [
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        "",
        f"MACRO {cell}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell} 0 0 ;",
        f"  SIZE {_um(width)} BY {_um(height)} ;",
    ]
    for name, shapes in pins:
        lines += [
            f"  PIN {name}",
            "    DIRECTION INOUT ;",
            f"    USE {'GROUND' if name == ground else 'SIGNAL'} ;",
            "    PORT",
        ]
        lines += _layer_blocks(shapes, "      ")
        lines += ["    END", f"  END {name}"]
    lines.append("  OBS")
    lines += _layer_blocks(obstructions, "    ")
    lines += ["  END", f"END {cell}", "", "END LIBRARY", ""]
    return "\n".join(lines)
