# ----------------------------------------------------------------------------
# make_lub_well_cases.py   LU.b layouts with pSD Activ outside the p-well
# ----------------------------------------------------------------------------

from make_lub_cases import NWELL, box, nplus, tie, write

SCRIPT = "tests/cases/gds/make_lub_well_cases.py"

PWELL_BLOCK = "46/21"
DIGISUB     = "60/0"


# ============================================================================
# Cases
# ============================================================================

def cases():
    # Tie at the origin, N+ 29 to 30 um right of it. A pSD Activ 3 um past
    # the N+ would cover it if it were a tie.
    far = [*tie(0, 0, 1000, 1000), *nplus(30000, 0, 31000, 1000)]
    fake = tie(34000, 0, 35000, 1000)

    yield "lub_tie_in_nwell", "N+ 30 um from a tie, and 3 um from pSD Activ in an NWell", [
        "cell top", *far, *fake, box(NWELL, 33000, -1000, 36000, 2000)]

    yield "lub_tie_under_pwell_block", "N+ 30 um from a tie, and 3 um from pSD Activ " \
        "under PWell.block", [
        "cell top", *far, *fake, box(PWELL_BLOCK, 33000, -1000, 36000, 2000)]

    # DigiSub begins 1 nm inside the tie, so its rim takes that nanometre
    # off the tie, and the N+ edge exactly 20 um from the drawn tie lies
    # 20.001 um from the tie that is left.
    yield "lub_tie_on_digisub_rim", "N+ edge 20 um from a tie whose last nm lies on the " \
        "DigiSub rim", [
        "cell top", *tie(0, 0, 1000, 5000), box(DIGISUB, 999, -1000, 10000, 6000),
        *nplus(15000, 1000, 21000, 4000)]

    yield "lub_tie_in_digisub", "N+ 3 um from a tie that lies wholly inside DigiSub", [
        "cell top", box(DIGISUB, -2000, -2000, 2000, 3000), *tie(0, 0, 1000, 1000),
        *nplus(3000, 0, 4000, 1000)]


def main():
    write(cases(), SCRIPT)


if __name__ == "__main__":
    main()
