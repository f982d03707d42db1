"""The cross-coupled pair's demonstration cell."""

from quire import layout, schematic, sizing
from quire.layout import ring_hole
from quire.schematic import PFET, Port


# Layout

def draw(sizes, name="prim_cross", devices_folder=None):
    """A cross-coupled pfet pair, mirror-symmetric, inside an n-tap ring on VDD."""
    finger = sizes["finger"]
    block = layout.Block(name)
    *_, source_bar = layout.cross_pair(block, "pfet", finger["w"], finger["l"], folder=devices_folder)
    hole = ring_hole(block)
    layout.guard_ring(block, "ntap", hole, "VDD")

    # Sources down to the ring
    x = source_bar.center[0]
    block.rect("met1", x - 0.13, hole.bottom - 0.1, x + 0.13, source_bar.top)
    return block


# Schematic

# name, symbol, x, flip, fingers, terminals D G S B, in the order of the layout
DEVICES = schematic.finger_devices([
    ("MP1", PFET, -160, 0, 1, ("X", "Y", "VDD", "VDD")),
    ("MP2", PFET, 160, 1, 1, ("Y", "X", "VDD", "VDD")),
])

SCHEMATIC = schematic.Cell(
    read=sizing.resolve_finger,
    ports=(Port("X", "iopin", "left"), Port("Y", "iopin", "right"), Port("VDD", "iopin", "top")),
    devices=DEVICES,
    notes=("Cross-coupled pfet pair: each drain drives the other gate",),
    title_at=(-440, -240),
    ports_at=(-440, -40),
)
