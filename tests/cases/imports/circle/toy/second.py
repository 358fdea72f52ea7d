# ----------------------------------------------------------------------------
# second.py   imports first inside a function, hiding the circle
# ----------------------------------------------------------------------------

from toy import leaf


def value():
    return leaf.ONE


def again():
    from toy import first

    return first.text()
