# ----------------------------------------------------------------------------
# draw.py   layout and LEF of a drawn cell
# ----------------------------------------------------------------------------

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

import pya

from pocogap.design import DesignError
from pocogap.layout.abstract import write_lef
from pocogap.layout.canvas import LIBRARY, DrawError, new_layout
from pocogap.layout.core import CoreDrawing
from pocogap.layout.description import read_core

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

    core = read_core(settings["description"], cell)
    drawing = CoreDrawing(new_layout(), core)
    drawing.draw()

    os.makedirs(os.path.dirname(os.path.abspath(settings["gds"])), exist_ok=True)
    options = pya.SaveLayoutOptions()
    options.write_context_info = False
    drawing.canvas.layout.write(settings["gds"], options)
    write_lef(drawing.canvas.top, settings["lef"], core.ports)


try:
    main({key: globals().get(key) for key in ("description", "cell", "gds", "lef")})
except (DesignError, DrawError) as error:
    sys.stderr.write(f"draw.py: {error}\n")
    sys.exit(1)
