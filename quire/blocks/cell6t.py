"""The 6T bit cell: two cross-coupled inverters and two pass gates on WL."""

from quire import layout, pdk, schematic, sizing
from quire.layout import snap_up
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, PFET, Port

RAIL = 0.33
WIRE_M2 = 0.32


# Layout

def draw(sizes, name="cell6t", devices_folder=None):
    """The 6T cell: mirror-symmetric about its vertical centre line, nfets below, pfets above."""
    rules = pdk.RULES
    block = layout.Block(name)

    pd = Device("nfet", sizes["pd"]["w"], sizes["pd"]["l"], topc=True, botc=False)
    pg = Device("nfet", sizes["pg"]["w"], sizes["pg"]["l"], topc=False, botc=True)
    pu = Device("pfet", sizes["pu"]["w"], sizes["pu"]["l"], topc=False, botc=True)
    ptap, ntap = Device("ptap"), Device("ntap")
    block.load_devices([pd, pg, pu, ptap, ntap], devices_folder)

    # One nwell over both pull-ups and the n-tap, since each generated pfet well would reach the pull-downs
    block.drop(pu, "nwell")

    # Columns of the left half
    bitline = layout.Box(0.07, 0.0, 0.33, 0.0)
    ground_x = 0.60
    landing_x = 0.63

    # Gates sit 1.25 um in, further where a long device would bring its outer strip inside 0.945 um
    reach = max(-block.probe(device).left.left for device in (pd, pg, pu))
    gate_x = max(1.25, snap_up(0.945 + reach))

    # Rows: ground rail on the lower edge, word line, pass gate, pull-down, shared gate pad, pull-up
    word_y = RAIL / 2 + rules["met2_space"] + WIRE_M2 / 2
    pg_dy = word_y - block.probe(pg).gate.center[1]
    pg_top = block.probe(pg).diff.top + pg_dy
    # Two poly end caps of 0.13 um and the 0.21 um poly space between pass gate and pull-down
    pd_dy = pg_top + 0.47 - block.probe(pd).diff.bottom
    pu_dy = (block.probe(pd).gate_contact.bottom + pd_dy) - block.probe(pu).gate_contact.bottom

    left = {
        "pg": block.place(pg, gate_x, pg_dy),
        "pd": block.place(pd, gate_x, pd_dy),
        "pu": block.place(pu, gate_x, pu_dy),
    }
    well_bottom = left["pd"].diff.top + rules["nwell_space_ndiff"]
    if left["pu"].diff.bottom - well_bottom < rules["nwell_enclose_pdiff"] - 1e-9:
        raise QuireError("cell6t: pull-up too close to the pull-down for the nwell edge")
    height = snap_up(left["pu"].diff.top + 0.6)

    # Storage node q rises on li1 just clear of the gate pads
    pad = left["pd"].gate
    riser_left = max(pad.right, left["pu"].gate.right) + rules["li1_space"]
    riser = layout.Box(riser_left, 0.0, riser_left + rules["li1_width"], 0.0)

    # Centre line from the diffusion space and from q's riser against the mirrored storage strips
    inner_right = max(left[role].right.right for role in left)
    diff_right = max(left[role].diff.right for role in left)
    centre = snap_up(max(diff_right + rules["diff_space"] / 2,
                         (riser.right + inner_right + rules["li1_space"]) / 2))
    width = 2 * centre

    right = {
        role: block.place(placed.device, 2 * centre - gate_x, placed.dy, mirror=True)
        for role, placed in left.items()
    }

    def both(layer, box):
        block.box(layer, box)
        block.box(layer, box.mirrored(centre))

    # Bitlines
    block.rect("met1", bitline.left, 0.0, bitline.right, height)
    block.box("met1", layout.Box(bitline.left, 0.0, bitline.right, height).mirrored(centre))
    for side, placed in (("left", left), ("right", right)):
        strip = placed["pg"].left if side == "left" else placed["pg"].right
        y = strip.center[1]
        x = bitline.center[0] if side == "left" else 2 * centre - bitline.center[0]
        block.rect("li1", min(x - 0.085, strip.left), y - 0.085, max(x + 0.085, strip.right), y + 0.085)
        block.cut("mcon", x, y)

    # Pass gate to pull-down on each storage node
    for placed in (left, right):
        upper = placed["pd"].right if placed is left else placed["pd"].left
        lower = placed["pg"].right if placed is left else placed["pg"].left
        block.rect("li1", min(upper.left, lower.left), lower.top - 0.05,
                   max(upper.right, lower.right), upper.bottom + 0.05)

    # Ground: pull-down source to the ground column, p-tap centred on the lower edge
    ground_y = left["pd"].diff.bottom + 0.085
    for placed, x in ((left, ground_x), (right, 2 * centre - ground_x)):
        strip = placed["pd"].left if placed is left else placed["pd"].right
        block.rect("li1", min(x - 0.085, strip.left), ground_y - 0.085, max(x + 0.085, strip.right), ground_y + 0.085)
        block.cut("mcon", x, ground_y)
        block.rect("met1", x - 0.13, -RAIL / 2, x + 0.13, ground_y + 0.145)
        cx, cy = block.probe(ptap).one("licon").center
        block.place(ptap, x - cx, -cy)
        block.cut("mcon", x, 0.0)
        block.via(x, 0.0, horizontal=False)
    block.rect("met2", 0.0, -RAIL / 2, width, RAIL / 2)

    # Supply: pull-up source up to the n-tap centred on the upper edge
    for placed in (left, right):
        strip = placed["pu"].left if placed is left else placed["pu"].right
        x = strip.center[0]
        block.rect("li1", strip.left, strip.top - 0.1, strip.right, height)
        cx, cy = block.probe(ntap).one("licon").center
        block.place(ntap, x - cx, height - cy)
        block.mcon(x, height)
        block.via(x, height)
    block.rect("met2", 0.0, height - RAIL / 2, width, height + RAIL / 2)

    # Word line
    for placed in (left, right):
        x, y = placed["pg"].gate.center
        block.mcon(x, y)
        block.via(x, y)
    block.rect("met2", 0.0, word_y - WIRE_M2 / 2, width, word_y + WIRE_M2 / 2)

    # q: li1 riser between the drains, then across to the right inverter's gate
    pad_bottom, pad_top = pad.bottom, pad.top
    pd_strip, pu_strip = left["pd"].right, left["pu"].right
    block.rect("li1", pd_strip.left, pd_strip.top - 0.17, riser.right, pd_strip.top)
    block.rect("li1", riser.left, pd_strip.top - 0.17, riser.right, pu_strip.bottom + 0.17)
    block.rect("li1", pu_strip.left, pu_strip.bottom, riser.right, pu_strip.bottom + 0.17)
    block.rect("li1", riser.left, pad_bottom, right["pd"].gate.right, pad_top)
    block.label("li1_label", "q", riser.center[0], (pd_strip.top + pu_strip.bottom) / 2)

    # qb: met1 riser between the right drains, met2 across to the left inverter's gate
    pad_y = (pad_bottom + pad_top) / 2
    pd_strip, pu_strip = right["pd"].left, right["pu"].left
    x, pu_x = pd_strip.center[0], pu_strip.center[0]
    low_y = pd_strip.top - 0.2
    high_y = pu_strip.bottom + 0.2
    block.mcon(x, low_y, horizontal=False)
    block.mcon(pu_x, high_y, horizontal=False)
    block.rect("met1", x - 0.13, low_y, x + 0.13, high_y)

    # Devices of unequal length have their drains in different columns, so jog over
    if abs(pu_x - x) > 1e-6:
        block.rect("met1", min(x, pu_x) - 0.13, high_y - 0.145, max(x, pu_x) + 0.13, high_y + 0.145)

    # Across to the left gate pad
    block.via(x, pad_y)
    block.rect("li1", landing_x - 0.085, pad_bottom, pad.left + 0.01, pad_top)
    block.mcon(landing_x, pad_y)
    block.via(landing_x, pad_y)
    block.rect("met2", landing_x, pad_y - 0.13, x, pad_y + 0.13)
    block.label("met1_label", "qb", x, (low_y + high_y) / 2)

    # Implants and well, each drawn whole over its devices
    for layer, role_list in (("nsdm", ("pg", "pd")), ("psdm", ("pu",))):
        boxes = [box for role in role_list for box in left[role].boxes(layer)]
        block.rect(layer, min(b.left for b in boxes), min(b.bottom for b in boxes),
                   2 * centre - min(b.left for b in boxes), max(b.top for b in boxes))
    tap_half = block.probe(ntap).diff.height / 2
    block.rect("nwell", 0.0, well_bottom, width, height + tap_half + rules["nwell_enclose_ntap"])

    # Ports
    block.label("met1_label", "BL", bitline.center[0], height / 2)
    block.label("met1_label", "BLB", 2 * centre - bitline.center[0], height / 2)
    block.label("met2_label", "WL", centre, word_y)
    block.label("met2_label", "VDD", centre, height)
    block.label("met2_label", "VSS", centre, 0.0)
    return block


# Schematic

def devices(sizes):
    # name, sizing key, symbol, x, y, flip, terminals
    table = [
        ("PU_L", "pu", PFET, -160, -120, 0, {"D": "q", "G": "qb", "S": "VDD", "B": "VDD"}),
        ("PD_L", "pd", NFET, -160, 120, 0, {"D": "q", "G": "qb", "S": "VSS", "B": "VSS"}),
        ("PU_R", "pu", PFET, 160, -120, 1, {"D": "qb", "G": "q", "S": "VDD", "B": "VDD"}),
        ("PD_R", "pd", NFET, 160, 120, 1, {"D": "qb", "G": "q", "S": "VSS", "B": "VSS"}),
        ("PG_L", "pg", NFET, -420, 0, 0, {"D": "BL", "G": "WL", "S": "q", "B": "VSS"}),
        ("PG_R", "pg", NFET, 420, 0, 1, {"D": "BLB", "G": "WL", "S": "qb", "B": "VSS"}),
    ]
    return [schematic.Device(name, symbol, x, y, flip, sizes[key]["w"], sizes[key]["l"], 1, terminals)
            for name, key, symbol, x, y, flip, terminals in table]


SCHEMATIC = schematic.Cell(
    read=sizing.resolve,
    ports=(Port("BL", "iopin", "left"), Port("BLB", "iopin", "right"), Port("WL", "ipin", "left"),
           Port("VDD", "iopin", "top"), Port("VSS", "iopin", "bottom")),
    devices=devices,
    notes=("6T bit cell: storage nodes q (BL side) and qb",),
    title_at=(-480, -320),
    ports_at=(-640, -200),
)
