"""The ABBA pair's demonstration cell."""

from quire import layout, schematic, sizing
from quire.layout import ring_hole
from quire.schematic import NFET, Port


# Layout

def draw(sizes, name="prim_abba", devices_folder=None):
    """An nfet ABBA pair with a dummy at each end, inside a p-tap ring on VSS."""
    finger = sizes["finger"]
    block = layout.Block(name)
    row = layout.abba_pair(block, "nfet", finger["w"], finger["l"], dummy_gate="VSS", folder=devices_folder)
    ring = layout.guard_ring(block, "ptap", ring_hole(block), "VSS")

    # TAIL is a port and no supply, so the dummies gate on the ring's VSS, the quiet rail under an nfet row
    row.tie_dummies(ring)
    return block


# Schematic

# name, symbol, x, flip, fingers, terminals D G S B, in the order of the layout
DEVICES = schematic.finger_devices([
    ("MDL", NFET, -700, 0, 1, ("TAIL", "VSS", "TAIL", "VSS")),
    ("MA1", NFET, -420, 0, 2, ("DA", "GA", "TAIL", "VSS")),
    ("MB1", NFET, -140, 0, 2, ("DB", "GB", "TAIL", "VSS")),
    ("MB2", NFET, 140, 0, 2, ("DB", "GB", "TAIL", "VSS")),
    ("MA2", NFET, 420, 0, 2, ("DA", "GA", "TAIL", "VSS")),
    ("MDR", NFET, 700, 0, 1, ("TAIL", "VSS", "TAIL", "VSS")),
])

SCHEMATIC = schematic.Cell(
    read=sizing.resolve_finger,
    ports=(Port("GA", "ipin", "left"), Port("GB", "ipin", "left"), Port("DA", "iopin", "right"),
           Port("DB", "iopin", "right"), Port("TAIL", "iopin", "bottom"), Port("VSS", "iopin", "bottom")),
    devices=DEVICES,
    notes=("ABBA nfet pair: MA1 and MA2 drive DA, MB1 and MB2 drive DB, all from TAIL",
           "Dummies MDL and MDR have their gates on VSS, since the source TAIL is no supply"),
    title_at=(-1000, -300),
    ports_at=(-1000, -100),
)
