# ----------------------------------------------------------------------------
# gds.py   reading layouts for the own GDS checks
# ----------------------------------------------------------------------------

import pathlib

import klayout.db as db

# ============================================================================
# Layers
# ============================================================================

LAYERS = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "nSD":         (7, 0),
    "nSD.block":   (7, 21),
    "Metal1":      (8, 0),
    "Metal2":      (10, 0),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
    "TRANS":       (26, 0),
    "IND":         (27, 0),
    "SalBlock":    (28, 0),
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "nBuLay":      (32, 0),
    "PWell.block": (46, 21),
    "Via3":        (49, 0),
    "Metal4":      (50, 0),
    "DigiSub":     (60, 0),
    "Via4":        (66, 0),
    "Metal5":      (67, 0),
    "TopVia1":     (125, 0),
    "TopMetal1":   (126, 0),
    "PolyRes":     (128, 0),
    "TopVia2":     (133, 0),
    "TopMetal2":   (134, 0),
}
LABEL_DATATYPE = 25


class GdsCheckError(Exception):
    pass


# ============================================================================
# Layouts
# ============================================================================

def read_cell(path, cell_name):
    """(layout, cell) of a GDS file, or GdsCheckError."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise GdsCheckError(f"{path}: no such layout")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise GdsCheckError(f"{path}: unreadable layout ({str(error).splitlines()[0]})") from None
    cell = layout.cell(cell_name)
    if cell is None:
        raise GdsCheckError(f"{path}: no cell {cell_name}")
    return layout, cell


def layer_index(layout, name, required=True):
    """Index of a named layer, or None where it is absent and not required."""
    number, datatype = LAYERS[name]
    index = layout.find_layer(number, datatype)
    if index is None and required:
        raise GdsCheckError(f"layer {name} ({number}/{datatype}) is not in the layout")
    return index


def region(layout, cell, name, required=True):
    """Merged region of a named layer over the whole hierarchy below cell."""
    index = layer_index(layout, name, required)
    if index is None:
        return db.Region()
    merged = db.Region(cell.begin_shapes_rec(index))
    merged.merge()
    return merged


def microns(layout, value):
    return value * layout.dbu


def where(layout, point):
    return f"({microns(layout, point.x):.3f}, {microns(layout, point.y):.3f}) um"


# ============================================================================
# Test layouts as text
# ============================================================================

# A test layout is written as lines of text, so that it can be committed:
#   cell NAME                      opens a cell, the last one is the top
#   box L/D X1 Y1 X2 Y2            in nm
#   polygon L/D X1 Y1 X2 Y2 ...    in nm
#   text L/D X Y STRING
#   place NAME X Y                 an instance of an earlier cell
# with '#' starting a comment.

def layout_from_text(path):
    """(layout, top cell) of a test layout in text form."""
    path = pathlib.Path(path)
    layout = db.Layout()
    layout.dbu = 0.001
    top, current = None, None

    def layer(spec, number):
        try:
            number_text, datatype_text = spec.split("/")
            return layout.layer(int(number_text), int(datatype_text))
        except ValueError:
            raise GdsCheckError(f"{path}:{number}: bad layer {spec!r}") from None

    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        try:
            if words[0] == "cell":
                current = layout.create_cell(words[1])
                top = current
                continue
            if current is None:
                raise GdsCheckError(f"{path}:{number}: shape before any cell")
            if words[0] == "box":
                x1, y1, x2, y2 = (int(word) for word in words[2:6])
                current.shapes(layer(words[1], number)).insert(db.Box(x1, y1, x2, y2))
            elif words[0] == "polygon":
                values = [int(word) for word in words[2:]]
                points = [db.Point(x, y) for x, y in zip(values[::2], values[1::2])]
                current.shapes(layer(words[1], number)).insert(db.Polygon(points))
            elif words[0] == "text":
                x, y = int(words[2]), int(words[3])
                current.shapes(layer(words[1], number)).insert(
                    db.Text(words[4], db.Trans(db.Point(x, y))))
            elif words[0] == "place":
                child = layout.cell(words[1])
                if child is None:
                    raise GdsCheckError(f"{path}:{number}: no cell {words[1]}")
                current.insert(db.CellInstArray(child.cell_index(),
                                                db.Trans(db.Point(int(words[2]), int(words[3])))))
            else:
                raise GdsCheckError(f"{path}:{number}: unknown record {words[0]!r}")
        except (IndexError, ValueError):
            raise GdsCheckError(f"{path}:{number}: garbled line {line!r}") from None
    if top is None:
        raise GdsCheckError(f"{path}: no cell")
    return layout, top


def write_gds(text_path, gds_path):
    """Writes a test layout in text form as GDS, and returns its top cell's name."""
    layout, top = layout_from_text(text_path)
    layout.write(str(gds_path))
    return top.name
