# ----------------------------------------------------------------------------
# lone.py   imports a module that the package does not hold
# ----------------------------------------------------------------------------

from toy.absent import name
