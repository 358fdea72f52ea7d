# ----------------------------------------------------------------------------
# fault_description.py   sized description from a fixed sizing, as JSON
# ----------------------------------------------------------------------------

# Run with the package to test first on sys.path:
#   python3 fault_description.py PACKAGE_ROOT PROJECT_ROOT
# It writes the description of the committed design point (k = 32, R1 of
# 4 units, 14 fixed R2 units with a one-unit odd section, Ra 8 + 3/4 units,
# Rb 48 units) to stdout, so that a patched copy of the package can be
# compared with the project's own.

import json
import pathlib
import sys
import types

package_root, project_root = (pathlib.Path(argument) for argument in sys.argv[1:3])
sys.path.insert(0, str(package_root))

from pocogap import design, floorplan      # noqa: E402
from pocogap.spec import load_spec         # noqa: E402

spec = load_spec(project_root / "signoff" / "brokaw.limits.toml",
                 project_root / "designs" / "brokaw.toml")
sizing = types.SimpleNamespace(
    qa_count=32, branch_current=2.5e-6, dvbe=0.0547527, gain=8.07457,
    r1=21900.5, r2=76651.8, unit_ohms=5475.13, unit_w=2.2e-6,
    unit_l=46.31e-6, r1_units=4, r2_units=14, sigma_total=0.00566159)
reference = design.Reference(
    r2=design.Split(14, design.Section(1, 1)),
    ra=design.Split(8, design.Section(3, 4)),
    rb=design.Split(48, None),
    figures={"r2_units": 15.875, "trim_code": 8})
json.dump(floorplan.placed(design.describe(spec, sizing, reference)), sys.stdout, sort_keys=True)
