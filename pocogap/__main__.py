# ----------------------------------------------------------------------------
# __main__.py   entry point for python3 -m pocogap
# ----------------------------------------------------------------------------

import sys

from pocogap.cli import main

sys.exit(main())
