# ----------------------------------------------------------------------------
# block.py   outline and edge stubs of a placed block
# ----------------------------------------------------------------------------

# Runs inside KLayout's own Python, so only the standard library is used.
#
# A block is a cell drawn from (0, 0) to (width, height). Its nets leave it
# only as stubs, each a vertical strip that ends exactly on the top or the
# bottom edge, so that the routing channel beside the block can pick them
# up. Apart from the stubs, every shape keeps EDGE_CLEAR inside the outline,
# and a block draws nothing on Metal3 or above unless it says so.

from dataclasses import dataclass, field

TOP = "top"
BOTTOM = "bottom"
EDGE_CLEAR = 500             # nm
STUB_WIDTH = 300             # nm
STUB_PITCH = 600             # nm, least centre distance of two stubs on one side


@dataclass(frozen=True)
class Stub:
    net: str
    x: int                   # centre, nm from the block's left edge
    side: str                # TOP or BOTTOM
    width: int = STUB_WIDTH
    layer: str = "Metal2"


@dataclass
class Block:
    cell: object             # pya.Cell
    width: int
    height: int
    stubs: list = field(default_factory=list)
    devices: list = field(default_factory=list)   # names drawn, dummies included


def check_stubs(block):
    """Refuse stubs off the outline or closer than STUB_PITCH on one side."""
    for side in (TOP, BOTTOM):
        places = sorted(stub.x for stub in block.stubs if stub.side == side)
        for left, right in zip(places, places[1:]):
            if right - left < STUB_PITCH:
                raise ValueError(f"{block.cell.name}: stubs at {left} and {right} nm on the "
                                 f"{side} side are closer than {STUB_PITCH} nm")
    for stub in block.stubs:
        if stub.side not in (TOP, BOTTOM):
            raise ValueError(f"{block.cell.name}: stub of {stub.net} has side {stub.side!r}")
        if not 0 < stub.x - stub.width // 2 < stub.x + stub.width // 2 < block.width:
            raise ValueError(f"{block.cell.name}: stub of {stub.net} at {stub.x} nm "
                             f"leaves the outline")
