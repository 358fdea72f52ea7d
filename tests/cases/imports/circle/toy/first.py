# ----------------------------------------------------------------------------
# first.py   imports second at the top
# ----------------------------------------------------------------------------

import json

from toy.second import value


def text():
    return json.dumps(value())
