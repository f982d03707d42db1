"""The 8T bit cell: the thin 6T core on WWL with a read port of two nfets from RBL to VSS."""

from quire import layout, pdk, schematic, sizing
from quire.blocks import cell6t
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, Port

CUT = cell6t.CUT
RAIL = cell6t.RAIL
LINE_END = cell6t.LINE_END
END_TAP = cell6t.END_TAP
WORD_PAD = cell6t.WORD_PAD
TAP_WIDE = cell6t.TAP_WIDE
TAP_HIGH = cell6t.TAP_HIGH
POLY_SPACE = cell6t.POLY_SPACE
POLY_DIFF = cell6t.POLY_DIFF
MET2_SPACE = 0.14     # met2 to met2 (m2.2)
WORD_LINE = 0.14      # met2 word lines at their least width (m2.1), widened to a via pad where they land
VIA_PAD = 0.13        # via pad half-width, 0.055 um past the cut (m2.4)
VIA_PAD_END = 0.16    # via pad half-length, 0.085 um past the cut (m2.5)
CONTACT_TO_GATE = 0.145   # centre of a generated contact strip to its gate's edge, from Magic's nfet
MIDDLE_CONTACT = 2 * 0.055 + 2 * CUT   # a licon with 0.055 um to each gate (licon.11)
DRAIN_STEP = CUT + layout.DIFF_ENCLOSE_LICON   # PD's drain contact to its trimmed diffusion edge


# Sizes the layout can draw

def drawn_length(length):
    """The gate length that Magic's generator draws: an odd number of 5 nm steps comes out 5 nm longer,
    and the layout trims that step off one side of the gate only."""
    steps = round(length / sizing.GRID)
    return (steps + steps % 2) * sizing.GRID


def core_pitch(sizes):
    """The 6T core's pitch across its rows as cell6t.core draws it, from the sizes alone."""
    pd, pg = sizes["pd"], sizes["pg"]
    if pg["w"] < pd["w"] - 1e-9:
        across = 3 * CONTACT_TO_GATE + drawn_length(pd["l"]) + DRAIN_STEP + POLY_DIFF + pg["l"]
    else:
        across = 4 * CONTACT_TO_GATE + drawn_length(pd["l"]) + drawn_length(pg["l"])
    return layout.snap(across)


def read_gap(sizes):
    """The diffusion between the read driver's and the access device's gates, which holds the middle contact."""
    return (core_pitch(sizes) - 2 * CONTACT_TO_GATE - drawn_length(sizes["driver"]["l"])
            - drawn_length(sizes["access"]["l"]))


def check(sizes):
    """Refuse read-port lengths that leave no room for the middle contact, before any tool starts."""
    gap = read_gap(sizes)
    if gap >= MIDDLE_CONTACT - 1e-9:
        return
    driver, access = sizes["driver"]["l"], sizes["access"]["l"]
    room = core_pitch(sizes) - 2 * CONTACT_TO_GATE - MIDDLE_CONTACT
    said = f"read port: driver L = {driver:g} um and access L = {access:g} um leave {max(gap, 0):.3f} um between " \
           f"the read gates, less than the {MIDDLE_CONTACT:.2f} um of the middle contact"
    fits = []
    for role, other_role, other in (("driver", "access", access), ("access", "driver", driver)):
        longest = int(round((room - drawn_length(other)) / (2 * sizing.GRID), 6)) * 2 * sizing.GRID
        if longest >= pdk.MIN_LENGTH - 1e-9:
            fits.append(f"with {other_role} L = {other:g} um the {role} can be at most {round(longest, 3):g} um long")
    if not fits:
        fits.append(f"no read-port lengths fit the core's pitch of {core_pitch(sizes):g} um")
    raise QuireError(f"{said}; {', and '.join(fits)}")


# Layout

def read_device(size):
    """A read device in a cell of its own, since the block trims its contacts."""
    return Device("nfet", size["w"], size["l"], topc=False, botc=False, variant="read")


def draw(sizes, name="cell8t", devices_folder=None):
    """The thin 8T cell: row E, the read port, below the 6T core, drawn on its side and turned.

    Row E holds the read driver at x = 0, whose gate is PD_L's poly line carried down from row A, and
    the read access device at the pitch, on RBL. The lower WWL pad sits between rows E and A, and the
    RWL pad and the p-tap on the lower edge, where the mirrored neighbour shares them. WWL and RWL run
    on met2 between the VSS and VDD rails.
    """
    check(sizes)
    block = layout.Block(name)
    Box = layout.Box

    driver, access = read_device(sizes["driver"]), read_device(sizes["access"])
    block.load_devices([driver, access], devices_folder)

    # The read devices keep only their outer contacts. The middle contact, the narrower device's, is
    # drawn between the gates.
    narrow = min(driver, access, key=lambda device: device.w)
    for device in sorted({driver, access}, key=lambda device: device != narrow):
        block.drop(device, "nsdm")
        probe = block.probe(device)
        strip = probe.right
        cuts = [box for box in probe.boxes("licon") if box.left >= strip.left - 1e-6]
        if device == narrow:
            middle_cuts = [box.moved(-strip.center[0], -probe.diff.bottom) for box in cuts]
            middle_strip = strip.moved(-strip.center[0], -probe.diff.bottom)
        for cut in cuts:
            block.reshape(device, "licon", cut)
        block.reshape(device, "li1", strip)

    # The core above row E, its lower word-line pad clear of the access gate's end (poly.2)
    driver_probe, access_probe = block.probe(driver), block.probe(access)
    access_end = END_TAP + access_probe.gates[0].top - access_probe.diff.bottom
    e_bottom, e_top = END_TAP, END_TAP + max(driver.w, access.w)
    base = layout.snap_up(max(access_end + POLY_SPACE + cell6t.PAD_END, e_top + cell6t.END_CONTACT))
    cell = cell6t.core(block, sizes, base=base, bitlines=("WBL", "WBLB"), devices_folder=devices_folder)
    pitch, height = cell.pitch, cell.top

    # Row E: the driver's source on x = 0, the access device's drain on the pitch (placed mirrored)
    rows = {
        "RD": block.place(driver, -driver_probe.left.center[0], END_TAP - driver_probe.diff.bottom),
        "RA": block.place(access, pitch + access_probe.left.center[0], END_TAP - access_probe.diff.bottom,
                          mirror=True),
    }
    driver_gate, access_gate = rows["RD"].gates[0], rows["RA"].gates[0]
    for role, placed in rows.items():
        block.label("text", role, *placed.gates[0].center)

    # Middle node: the diffusion between the gates, with its own contacts. Where the two widths
    # differ, the wider part keeps 0.075 um from the narrower device's gate (poly.4).
    if access_gate.left - driver_gate.right < MIDDLE_CONTACT - 1e-9:
        raise QuireError(f"{name}: the read gates sit {access_gate.left - driver_gate.right:.3f} um apart, too close "
                         f"for the middle contact, though check() allowed them")
    middle_x = layout.snap((driver_gate.right + access_gate.left) / 2)
    block.rect("diff", driver_gate.right, e_bottom, access_gate.left, e_bottom + narrow.w)
    if driver.w > access.w + 1e-9:
        block.rect("diff", driver_gate.right, e_bottom, access_gate.left - POLY_DIFF, e_top)
    elif access.w > driver.w + 1e-9:
        block.rect("diff", driver_gate.right + POLY_DIFF, e_bottom, access_gate.left, e_top)
    for cut in middle_cuts:
        block.box("licon", cut.moved(middle_x, e_bottom))
    block.box("li1", middle_strip.moved(middle_x, e_bottom))
    block.label("li1_label", "rmid", middle_x, (e_bottom + e_top) / 2)

    # Driver gate: PD_L's poly line carried down from row A at its own length, clear of PG_L's
    down_gate = cell.rows["PD_L"].gates[0]
    block.rect("poly", down_gate.left, driver_gate.top, down_gate.right, down_gate.bottom)

    # RWL: the access gate's poly out to a pad on the lower edge
    pad_x = pitch - WORD_PAD
    block.rect("poly", access_gate.left, 0.0, access_gate.right, access_gate.bottom)
    block.rect("poly", pad_x - cell6t.PAD_SIDE, -cell6t.PAD_END, pad_x + cell6t.PAD_SIDE, cell6t.PAD_END)
    block.cut("licon", pad_x, 0.0)
    block.rect("li1", pad_x - CUT - cell6t.LI_END, -CUT, pad_x + CUT + cell6t.LI_END, CUT)
    block.rect("npc", pad_x - CUT - 0.1, -CUT - 0.1, pitch, CUT + 0.1)
    block.mcon(pad_x, 0.0)

    # RBL: the access device's outer contact on the edge, met1 along x
    read_y = rows["RA"].left.center[1]
    block.mcon(pitch, read_y)
    block.rect("met1", -LINE_END, read_y - 0.145, pitch + LINE_END, read_y + 0.145)
    block.label("met1_label", "RBL", pitch / 2, read_y)

    # VSS: the driver's source strip joined on li1 to the p-tap below and to PD_L's strip above
    layout.cell_tap(block, "ptap", Box(-TAP_WIDE / 2, -TAP_HIGH / 2, TAP_WIDE / 2, TAP_HIGH / 2))
    block.rect("li1", -CUT, -CUT - cell6t.LI_END, CUT, CUT + cell6t.LI_END)
    block.rect("li1", -CUT, 0.0, CUT, rows["RD"].left.bottom + 0.01)
    block.rect("li1", -CUT, rows["RD"].left.top - 0.01, CUT, cell.rows["PD_L"].left.bottom + 0.01)

    # Row E implant
    diffs = [box for placed in rows.values() for box in placed.boxes("diff")]
    block.box("nsdm", layout.grown(Box(min(box.left for box in diffs), e_bottom,
                                       max(box.right for box in diffs), e_top), 0.125))

    # Rails on the edges along y: the met2 rail and the met1 lines enclose each via between them
    for x, lines, net in ((0.0, cell.ground_lines, "VSS"), (pitch, cell.supply_lines, "VDD")):
        for y in lines:
            block.cut("via", x, y)
            block.rect("met1", x - VIA_PAD_END, y - VIA_PAD, x + VIA_PAD_END, y + VIA_PAD)
        block.rect("met2", x - RAIL / 2, 0.0, x + RAIL / 2, height)
        block.label("met2_label", net, x, height / 2)

    # Word lines between the rails: each is a narrow met2 line that widens into its via pads, WWL
    # flush left of its pads and RWL flush right, so that a pad of one passes the other's narrow line
    write_left = RAIL / 2 + MET2_SPACE
    write_x = write_left + VIA_PAD
    read_left = write_left + WORD_LINE + MET2_SPACE
    read_x = read_left + VIA_PAD
    read_right = read_left + 2 * VIA_PAD
    if pitch - RAIL / 2 - read_right < MET2_SPACE - 1e-9 or read_right - WORD_LINE - (write_x + VIA_PAD) < MET2_SPACE - 1e-9:
        raise QuireError(f"{name}: a pitch of {pitch} um leaves no room for two word lines between the rails")
    block.rect("met2", write_left, 0.0, write_left + WORD_LINE, height)
    block.rect("met2", read_right - WORD_LINE, 0.0, read_right, height)
    pads = [(write_x, x, y) for x, y in cell.word_pads] + [(read_x, pad_x, 0.0)]
    for line_x, x, y in pads:
        block.cut("via", line_x, y)
        block.rect("met1", line_x - VIA_PAD_END, y - VIA_PAD, line_x + VIA_PAD_END, y + VIA_PAD)
        block.rect("met2", line_x - VIA_PAD, y - VIA_PAD_END, line_x + VIA_PAD, y + VIA_PAD_END)
        block.rect("met1", min(x, line_x), y - RAIL / 2, max(x, line_x), y + RAIL / 2)
    block.label("met2_label", "WWL", write_left + WORD_LINE / 2, height / 2)
    block.label("met2_label", "RWL", read_right - WORD_LINE / 2, height / 2)

    # Cell boundary, then turned so that the bitlines run along y
    block.rect("boundary", 0.0, 0.0, pitch, height)
    block.turn(pitch)
    return block


# Schematic

# The 6T core's nets under their write names
WRITE_NETS = {"BL": "WBL", "BLB": "WBLB", "WL": "WWL"}


def devices(sizes):
    core = [device._replace(terminals={pin: WRITE_NETS.get(net, net) for pin, net in device.terminals.items()})
            for device in cell6t.devices(sizes)]
    # name, sizing key, x, y, terminals
    table = [
        ("RA", "access", 680, -60, {"D": "RBL", "G": "RWL", "S": "rmid", "B": "VSS"}),
        ("RD", "driver", 680, 120, {"D": "rmid", "G": "qb", "S": "VSS", "B": "VSS"}),
    ]
    return core + [schematic.Device(name, NFET, x, y, 0, sizes[key]["w"], sizes[key]["l"], 1, terminals)
                   for name, key, x, y, terminals in table]


SCHEMATIC = schematic.Cell(
    read=sizing.resolve,
    ports=(Port("WBL", "iopin", "left"), Port("WBLB", "iopin", "right"), Port("WWL", "ipin", "left"),
           Port("RWL", "ipin", "left"), Port("RBL", "iopin", "right"),
           Port("VDD", "iopin", "top"), Port("VSS", "iopin", "bottom")),
    devices=devices,
    notes=("8T bit cell: storage nodes q (WBL side) and qb; read driver RD on qb, read access RA on RWL",),
    title_at=(-480, -320),
    ports_at=(-640, -200),
)
