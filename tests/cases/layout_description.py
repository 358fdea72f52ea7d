# ----------------------------------------------------------------------------
# layout_description.py   writes core descriptions for the layout tests
# ----------------------------------------------------------------------------

import argparse
import json
import pathlib
import sys

HERE = pathlib.Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from pocogap.placement import hbt_rows, resistor_units  # noqa: E402

EMITTER_RATIO = 8
R1_UNITS      = 4


def description(qa_count, r2_units, width, length):
    return {
        "generated": "by tests/cases/layout_description.py, do not edit",
        "kit": "ihp-sg13g2",
        "cells": {"brokaw_core": {
            "ports": ["CA", "CB", "B", "EA", "EB", "ER", "VSS"],
            "hbt": {
                "device": "npn13G2",
                "params": {"Nx": "1"},
                "rows": hbt_rows(qa_count, EMITTER_RATIO),
                "nets": {"A": {"C": "CA", "B": "B", "E": "EA"},
                         "B": {"C": "CB", "B": "B", "E": "EB"},
                         "D": {"C": "VSS", "B": "VSS", "E": "VSS"}},
            },
            "resistor": {
                "device": "rppd",
                "params": {"w": width, "l": length, "b": "0"},
                "units": resistor_units(R1_UNITS, r2_units),
                "strings": [{"name": "R1", "from": "EB", "to": "EA"},
                            {"name": "R2", "from": "EA", "to": "ER"}],
            },
            "sizing": {"qa_count": qa_count, "r1_units": R1_UNITS, "r2_units": r2_units},
        }},
    }


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--qa-count", type=int, default=1)
    parser.add_argument("--r2-units", type=int, default=12)
    parser.add_argument("--width", default="2.2u")
    parser.add_argument("--length", default="46.2u")
    parser.add_argument("--out", default=str(HERE / "layout_k1.json"))
    arguments = parser.parse_args()
    text = json.dumps(description(arguments.qa_count, arguments.r2_units,
                                  arguments.width, arguments.length),
                      sort_keys=True, indent=1) + "\n"
    pathlib.Path(arguments.out).write_text(text)


if __name__ == "__main__":
    main()
