"""The current mirror's demonstration cell."""

from quire import layout, pdk, schematic, sizing
from quire.schematic import NFET, Port


# Layout

def draw(sizes, name="prim_mirror", devices_folder=None):
    """A 1:2 nfet mirror, reference between its outputs, beside a tap strip on its left."""
    finger = sizes["finger"]
    block = layout.Block(name)
    row = layout.current_mirror(block, "nfet", finger["w"], finger["l"], folder=devices_folder)

    # Tap strip clear of the row's wiring and implant
    content = layout.extent(block)
    implant = layout.extent(block, ("nsdm",))
    tap_right = min(content.left - 0.4, implant.left - pdk.RULES["implant_enclose"] - 0.13)
    x = layout.snap(tap_right - layout.RING_TAP / 2)
    layout.tap_strip(block, x, layout.snap(content.bottom - 0.2), layout.snap(content.top + 0.2))

    # Ground track over to the p-tap column
    ground_y = row.tracks_y["VSS"]
    block.rect("met1", x, ground_y - layout.TRACK / 2, row.strips[0].center[0], ground_y + layout.TRACK / 2)
    return block


# Schematic

# name, symbol, x, flip, fingers, terminals D G S B, in the order of the layout
DEVICES = schematic.finger_devices([
    ("MDL", NFET, -560, 0, 1, ("VSS", "VSS", "VSS", "VSS")),
    ("MO1", NFET, -280, 0, 2, ("IOUT", "IREF", "VSS", "VSS")),
    ("MREF", NFET, 0, 0, 2, ("IREF", "IREF", "VSS", "VSS")),
    ("MO2", NFET, 280, 0, 2, ("IOUT", "IREF", "VSS", "VSS")),
    ("MDR", NFET, 560, 0, 1, ("VSS", "VSS", "VSS", "VSS")),
])

SCHEMATIC = schematic.Cell(
    read=sizing.resolve_finger,
    ports=(Port("IREF", "ipin", "left"), Port("IOUT", "opin", "right"), Port("VDD", "iopin", "top"),
           Port("VSS", "iopin", "bottom")),
    devices=DEVICES,
    notes=("1:2 nfet current mirror: MREF is diode-connected on IREF, MO1 and MO2 drive IOUT",
           "Dummies MDL and MDR have their gates on the source rail VSS",
           "VDD ties only the tap strip's n-tap and nwell, so no device uses it"),
    title_at=(-860, -320),
    ports_at=(-860, -60),
)
