# ----------------------------------------------------------------------------
# draw.py   layout and LEF of a drawn cell
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import pya

from pocogap.design import DesignError, read_description
from pocogap.layout.abstract import write_lef
from pocogap.layout.assembly import ReferenceDrawing
from pocogap.layout.canvas import LIBRARY, DrawError, new_layout
from pocogap.layout.core import CoreDrawing
from pocogap.layout.description import core_from, reference_from
from pocogap.layout.mos import draw_mos_row

# ============================================================================
# Main
# ============================================================================

def main(settings):
    for key in ("description", "gds", "lef"):
        if not settings.get(key):
            raise DrawError(f"no -rd {key}=... given")
    cell = settings.get("cell") or "brokaw_core"
    if pya.Library.library_by_name(LIBRARY) is None:
        raise DrawError(f"library {LIBRARY} is missing (set KLAYOUT_PATH to "
                        f"$PDK_ROOT/ihp-sg13g2/libs.tech/klayout)")

    description = read_description(settings["description"])
    layout = new_layout()
    if "hbt" in description.get("cells", {}).get(cell, {}):
        core = core_from(description, cell)
        drawing = CoreDrawing(layout, core)
        drawing.draw()
        ports = core.ports
    else:
        reference = reference_from(description, cell)
        core = CoreDrawing(layout, core_from(description, reference.core))
        core.draw()
        drawing = ReferenceDrawing(layout, reference, core.canvas.top, draw_mos_row)
        drawing.draw()
        ports = reference.ports

    os.makedirs(os.path.dirname(os.path.abspath(settings["gds"])), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    layout.write(settings["gds"], options)
    write_lef(drawing.canvas.top, settings["lef"], ports)


try:
    main({key: globals().get(key) for key in ("description", "cell", "gds", "lef")})
except (DesignError, DrawError) as error:
    sys.stderr.write(f"draw.py: {error}\n")
    sys.exit(1)
