"""The 8T bit cell: the thin 6T core on WWL with a read port of two nfets from RBL to VSS."""

from dataclasses import dataclass

from quire import layout, pdk, schematic, sizing
from quire.blocks import cell6t
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, Port

# Read-port and word-line spacings in um, each from the rules named
MET2_SPACE = 0.14     # met2 to met2 (m2.2)
WORD_LINE = 0.14      # met2 word lines at their least width (m2.1), widened to a via pad where they land
VIA_PAD = 0.13        # via pad half-width, 0.055 um past the cut (m2.4)
VIA_PAD_END = 0.16    # via pad half-length, 0.085 um past the cut (m2.5)
CONTACT_TO_GATE = 0.145   # centre of a generated contact strip to its gate's edge, from Magic's nfet
MIDDLE_CONTACT = 2 * 0.055 + 2 * cell6t.CUT   # a licon with 0.055 um to each gate (licon.11)
DRAIN_STEP = cell6t.CUT + layout.DIFF_ENCLOSE_LICON   # PD's drain contact to its trimmed diffusion edge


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
        across = 3 * CONTACT_TO_GATE + drawn_length(pd["l"]) + DRAIN_STEP + cell6t.POLY_DIFF + pg["l"]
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

@dataclass(frozen=True)
class ReadPort:
    """Row E's two devices, the narrower one's middle contact taken off to be drawn between the gates."""

    driver: Device
    access: Device
    narrow: Device
    middle_cuts: list         # the middle contact's licon cuts, from its strip's centre and the diffusion's bottom
    middle_strip: layout.Box  # the middle contact's li1 strip, from the same origin

    @property
    def bottom(self):
        return cell6t.END_TAP

    @property
    def top(self):
        return cell6t.END_TAP + max(self.driver.w, self.access.w)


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
    port = read_devices(block, sizes, devices_folder)
    cell = cell6t.core(block, sizes, base=core_base(block, port), bitlines=("WBL", "WBLB"),
                       devices_folder=devices_folder)
    rows = read_row(block, port, cell.pitch)
    middle_node(block, port, rows)
    driver_gate(block, rows, cell)
    read_pad = read_word_pad(block, rows, cell.pitch)
    read_bitline(block, rows, cell.pitch)
    ground_strip(block, rows, cell)
    rails(block, cell)
    word_lines(block, cell, read_pad)
    cell6t.boundary_and_turn(block, cell.pitch, cell.top)
    return block


def read_devices(block, sizes, folder=None):
    """The read driver and access device from Magic, each keeping only its outer contact."""
    driver, access = read_device(sizes["driver"]), read_device(sizes["access"])
    block.load_devices([driver, access], folder)

    # The middle contact, the narrower device's, is kept aside to be drawn between the gates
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
    return ReadPort(driver, access, narrow, middle_cuts, middle_strip)


def core_base(block, port):
    """The 6T core's lower edge above row E: its lower word-line pad clear of the access gate's end
    (poly.2), and its word-line band clear of row E's diffusion."""
    access = block.probe(port.access)
    access_end = cell6t.END_TAP + access.gates[0].top - access.diff.bottom
    return layout.snap_up(max(access_end + cell6t.POLY_SPACE + layout.CELL_PAD_END,
                              port.top + cell6t.END_CONTACT))


def read_row(block, port, pitch):
    """Row E: the driver's source on x = 0, the access device's drain on the pitch (placed mirrored),
    and the row's implant."""
    driver, access = block.probe(port.driver), block.probe(port.access)
    rows = {
        "RD": block.place(port.driver, -driver.left.center[0], port.bottom - driver.diff.bottom),
        "RA": block.place(port.access, pitch + access.left.center[0], port.bottom - access.diff.bottom, mirror=True),
    }
    for role, placed in rows.items():
        block.label("text", role, *placed.gates[0].center)

    diffs = [box for placed in rows.values() for box in placed.boxes("diff")]
    block.box("nsdm", layout.grown(layout.Box(min(box.left for box in diffs), port.bottom,
                                              max(box.right for box in diffs), port.top),
                                   pdk.RULES["implant_enclose"]))
    return rows


def middle_node(block, port, rows):
    """The diffusion between the read gates, with its own contacts. Where the two widths differ, the
    wider part keeps 0.075 um from the narrower device's gate (poly.4)."""
    driver_gate, access_gate = rows["RD"].gates[0], rows["RA"].gates[0]
    bottom, top = port.bottom, port.top
    if access_gate.left - driver_gate.right < MIDDLE_CONTACT - 1e-9:
        raise QuireError(f"{block.name}: the read gates sit {access_gate.left - driver_gate.right:.3f} um apart, "
                         f"too close for the middle contact, though check() allowed them")
    middle_x = layout.snap((driver_gate.right + access_gate.left) / 2)
    block.rect("diff", driver_gate.right, bottom, access_gate.left, bottom + port.narrow.w)
    if port.driver.w > port.access.w + 1e-9:
        block.rect("diff", driver_gate.right, bottom, access_gate.left - cell6t.POLY_DIFF, top)
    elif port.access.w > port.driver.w + 1e-9:
        block.rect("diff", driver_gate.right + cell6t.POLY_DIFF, bottom, access_gate.left, top)
    for cut in port.middle_cuts:
        block.box("licon", cut.moved(middle_x, bottom))
    block.box("li1", port.middle_strip.moved(middle_x, bottom))
    block.label("li1_label", "rmid", middle_x, (bottom + top) / 2)


def driver_gate(block, rows, cell):
    """PD_L's poly line carried down from row A to the driver's gate, at its own length, clear of PG_L's."""
    down, gate = cell.rows["PD_L"].gates[0], rows["RD"].gates[0]
    block.rect("poly", down.left, gate.top, down.right, down.bottom)


def read_word_pad(block, rows, pitch):
    """The access gate's poly out to the RWL pad on the lower edge. Returns the pad's (x, y)."""
    gate = rows["RA"].gates[0]
    x = pitch - cell6t.WORD_PAD
    block.rect("poly", gate.left, 0.0, gate.right, gate.bottom)
    cell6t.word_pad(block, x, 0.0, pitch)
    return x, 0.0


def read_bitline(block, rows, pitch):
    """RBL: the access device's outer contact on the edge, met1 along x."""
    y = rows["RA"].left.center[1]
    block.mcon(pitch, y)
    block.rect("met1", -cell6t.LINE_END, y - cell6t.BITLINE / 2, pitch + cell6t.LINE_END,
               y + cell6t.BITLINE / 2)
    block.label("met1_label", "RBL", pitch / 2, y)


def ground_strip(block, rows, cell):
    """VSS: the driver's source strip joined on li1 to the p-tap below and to PD_L's strip above."""
    cell6t.substrate_tap(block, rows["RD"].left)
    block.rect("li1", -cell6t.CUT, rows["RD"].left.top - cell6t.JOIN, cell6t.CUT,
               cell.rows["PD_L"].left.bottom + cell6t.JOIN)


def rails(block, cell):
    """VSS and VDD on met2 along the edges, each via enclosed by the rail and by its met1 line."""
    half = cell6t.RAIL / 2
    for x, lines, net in ((0.0, cell.ground_lines, "VSS"), (cell.pitch, cell.supply_lines, "VDD")):
        for y in lines:
            block.cut("via", x, y)
            block.rect("met1", x - VIA_PAD_END, y - VIA_PAD, x + VIA_PAD_END, y + VIA_PAD)
        block.rect("met2", x - half, 0.0, x + half, cell.top)
        block.label("met2_label", net, x, cell.top / 2)


def word_lines(block, cell, read_pad):
    """WWL and RWL on met2 between the rails, each a narrow line that widens into its via pads.

    WWL runs flush left of its pads and RWL flush right, so that a pad of one passes the other's
    narrow line.
    """
    pitch, height, half = cell.pitch, cell.top, cell6t.RAIL / 2
    write_left = half + MET2_SPACE
    write_x = write_left + VIA_PAD
    read_left = write_left + WORD_LINE + MET2_SPACE
    read_x = read_left + VIA_PAD
    read_right = read_left + 2 * VIA_PAD
    clear_of_rail = pitch - half - read_right
    clear_of_write_pad = read_right - WORD_LINE - (write_x + VIA_PAD)
    if min(clear_of_rail, clear_of_write_pad) < MET2_SPACE - 1e-9:
        raise QuireError(f"{block.name}: a pitch of {pitch} um leaves no room for two word lines between the rails")
    block.rect("met2", write_left, 0.0, write_left + WORD_LINE, height)
    block.rect("met2", read_right - WORD_LINE, 0.0, read_right, height)
    pads = [(write_x, x, y) for x, y in cell.word_pads] + [(read_x, *read_pad)]
    for line_x, x, y in pads:
        block.cut("via", line_x, y)
        block.rect("met1", line_x - VIA_PAD_END, y - VIA_PAD, line_x + VIA_PAD_END, y + VIA_PAD)
        block.rect("met2", line_x - VIA_PAD, y - VIA_PAD_END, line_x + VIA_PAD, y + VIA_PAD_END)
        block.rect("met1", min(x, line_x), y - half, max(x, line_x), y + half)
    block.label("met2_label", "WWL", write_left + WORD_LINE / 2, height / 2)
    block.label("met2_label", "RWL", read_right - WORD_LINE / 2, height / 2)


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
