"""The 6T bit cell: two cross-coupled inverters and two pass gates on WL."""

import math
from dataclasses import dataclass
from typing import Callable, NamedTuple

from quire import layout, pdk, schematic, sizing
from quire.layout import Box
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, PFET, Port

# Thin-cell spacings in um, each from the rules named. cell8t draws with them too.
END_TAP = 0.36        # tap to diffusion 0.27 (diff/tap.3) and half of the 0.18 um p-tap
END_CONTACT = 0.275   # poly contact to diffusion 0.19 (licon.14) and half a contact
WORD_PAD = 0.25       # word-line contact from the edge: its li1, 0.08 um past the cut, clears the next row's by 0.17 um
POLY_DIFF = 0.075     # poly on field to diffusion (poly.4)
POLY_SPACE = 0.21     # poly to poly (poly.2)
CUT = 0.085           # half a licon or mcon
NPC_ENCLOSE = 0.1     # nitride cut around a poly contact (licon.15)
JOIN = 0.01           # an li1 join runs this far into the strip it meets, so that the two overlap
TAP_WIDE = 0.41       # p-tap across, 0.12 um of tap each side of its contact (licon.7)
TAP_HIGH = 0.18
RAIL = 0.26           # met2 rails and met1 lines under vias
LINE_END = 0.145      # a met1 line past the edge contact's centre, 0.06 um past the cut (met1 enclosure of mcon)
BITLINE = 0.29        # a met1 bitline across, 0.06 um past its contact's cut on both sides

# Spacings of the core alone
WELL_GAP = 0.52       # ndiff to nwell 0.34 (diff/tap.9) and nwell over pdiff 0.18 (diff/tap.8)
LATCH_TAP_GAP = 1.24  # rows B and C apart with the n-tap between them, clear of the high pad (licon.14, li.3)
PAD_PDIFF = 0.235     # poly contact to p-diffusion (licon.9)
PAD_SHIFT = 0.075     # cross-coupling pad's centre past its gate's, on the edge of a 0.15 um gate
LI_SPACE = 0.17       # li1 to li1 (li.3)
NTAP_WIDE = 0.17      # n-tap, 0.055 um clear of the inverter's poly (poly.5)
NTAP_HIGH = 0.42      # tall enough for the 0.0701 um2 tap area (nsd.10b)
TAP_DIFF = 0.27       # n-tap to diffusion (diff/tap.3)
GROUND_LINE = 0.21    # VSS line's contact above row A, its met1 0.145 um from the bitline's over a 0.42 um row A


# Layout

class Core(NamedTuple):
    """Where the core of the thin cell landed, for the edges that each cell draws its own way."""

    pitch: float
    top: float                # the upper word-line pad's y
    centre: float             # the point of symmetry's y
    rows: dict                # placed devices by name
    turned: Callable          # a point to its image on the other side
    word_pads: tuple          # (x, y) of the lower and the upper word-line pad, each with its mcon
    ground_lines: tuple       # y of the two VSS met1 lines
    supply_lines: tuple       # y of the two VDD met1 lines


class CoreDevices(NamedTuple):
    """PD, PG and PU as the core places them."""

    pd: Device
    pg: Device
    pu: Device
    step: bool                # PG narrower than PD, so that the diffusion steps between their gates


@dataclass(frozen=True)
class Floor:
    """The core's floor plan, worked out from the generated devices before any is placed."""

    pitch: float
    offsets: dict             # each device's placement along x, by sizing key
    base: float               # the lower word-line pad's y
    a_bottom: float           # rows A and B along y
    a_top: float
    b_bottom: float
    b_top: float
    centre: float             # the point of symmetry's y
    top: float                # the upper word-line pad's y
    pad: tuple                # (x, y) of the high cross-coupling pad, between rows B and C
    tap_in_row: bool          # the n-tap sits in row C's span rather than between rows B and C

    def turned(self, x, y):
        """A point to its image, turned by 180 degrees about the cell's centre."""
        return self.pitch - x, 2 * self.centre - y

    def image(self, box):
        return layout.turned_box(box, self.turned)


def core(block, sizes, base=0.0, bitlines=("BL", "BLB"), devices_folder=None):
    """Rows A to D of the thin cell with their latch, bitlines, supply lines and n-tap, drawn on
    their side above y = base.

    It is drawn with x along the bitline and y along the word line. Row A holds PD and PG of the q
    side, rows B and C the two pull-ups in one nwell, and row D PG and PD of the qb side. Rows C and
    D are rows A and B turned by 180 degrees about the cell's centre, so that q and qb carry the same
    wiring. VSS, VDD and bitline contacts sit centred on the edges along x. The word-line pads sit at
    y = base and at the top, each taken up to met1. The cell adds its taps, rails and word lines.
    """
    devices = core_devices(block, sizes, devices_folder)
    floor = floor_plan(block, devices, base)
    rows = place_rows(block, devices, floor)
    latch(block, floor, rows)
    word_pads = word_line_pads(block, floor, rows)
    bitline_contacts(block, floor, rows, bitlines)
    ground_lines, supply_lines = power_lines(block, floor, rows)
    ntap = nwell_tap(block, floor, rows)
    implants_and_well(block, floor, rows, ntap)
    return Core(floor.pitch, floor.top, floor.centre, rows, floor.turned, word_pads, ground_lines, supply_lines)


def core_devices(block, sizes, folder=None):
    """PD, PG and PU from Magic, checked against what the thin cell can draw, with their implants and
    well removed, since the core draws those whole over each row."""
    pd = Device("nfet", sizes["pd"]["w"], sizes["pd"]["l"], topc=False, botc=False)
    pg = Device("nfet", sizes["pg"]["w"], sizes["pg"]["l"], topc=False, botc=False)
    pu = Device("pfet", sizes["pu"]["w"], sizes["pu"]["l"], topc=False, botc=False)
    if pg.w > pd.w + 1e-9:
        raise QuireError(f"{block.name}: the thin cell needs PG no wider than PD")
    if pd == pg:
        raise QuireError(f"{block.name}: PD and PG of one size give a cell ratio of 1")
    block.load_devices([pd, pg, pu], folder)
    for device, layer in ((pd, "nsdm"), (pg, "nsdm"), (pu, "psdm"), (pu, "nwell")):
        block.drop(device, layer)

    step = pg.w < pd.w - 1e-9
    if step:
        diffusion_step(block, pd, pg)
    return CoreDevices(pd, pg, pu, step)


def diffusion_step(block, pd, pg):
    """Where PG is narrower than PD, the diffusion steps between their gates. PD's drain then ends
    0.04 um past its contacts (licon.5a) so that PG's gate can keep 0.075 um from it (poly.4), and
    PG's own contacts on that side, which would land half on PD's, are removed."""
    probe = block.probe(pd)
    drain_edge = max(box.right for box in probe.boxes("licon")) + layout.DIFF_ENCLOSE_LICON
    block.reshape(pd, "diff", probe.diff, Box(probe.diff.left, probe.diff.bottom, drain_edge, probe.diff.top))
    probe = block.probe(pg)
    strip = probe.left
    for cut in [box for box in probe.boxes("licon") if box.right <= strip.right + 1e-6]:
        block.reshape(pg, "licon", cut)
    block.reshape(pg, "li1", strip)


def floor_plan(block, devices, base):
    """The columns along x, the latch's spacing, and the rows along y from base up."""
    pitch, offsets = columns(block, devices)
    pad_x, latch_pad, latch_gap, tap_in_row = latch_spacing(block, devices, pitch, offsets["pu"])
    a_bottom = base + END_TAP
    a_top = a_bottom + devices.pd.w
    b_bottom = a_top + WELL_GAP
    b_top = b_bottom + devices.pu.w
    centre = b_top + latch_gap / 2
    top = base + layout.snap(2 * centre - a_bottom + END_CONTACT - base)
    pad_y = 2 * centre - (b_top + latch_pad)
    return Floor(pitch, offsets, base, a_bottom, a_top, b_bottom, b_top, centre, top, (pad_x, pad_y), tap_in_row)


def columns(block, devices):
    """The pitch, and each device's offset along x: VSS and VDD contacts at x = 0, the storage-node
    contacts, the bitline contact at the pitch."""
    pd_probe, pg_probe, pu_probe = block.probe(devices.pd), block.probe(devices.pg), block.probe(devices.pu)
    pd_dx = -pd_probe.left.center[0]
    if devices.step:
        pg_dx = pd_dx + pd_probe.diff.right + POLY_DIFF - pg_probe.gates[0].left
    else:
        pg_dx = pd_dx + pd_probe.right.center[0] - pg_probe.left.center[0]
    pitch = layout.snap(pg_dx + pg_probe.right.center[0])
    return pitch, {"pd": pd_dx, "pg": pg_dx, "pu": -pu_probe.left.center[0]}


def latch_spacing(block, devices, pitch, pu_dx):
    """The high pad's x, the low pad's height above row B, the gap between rows B and C, and whether
    the n-tap fits in row C's span."""
    pu_probe = block.probe(devices.pu)

    # Cross-coupling pads: each sits just beside its own inverter's gate line. Where the two pads come
    # within 0.21 um across x (poly.2) they must also be that far apart along y.
    pad_x = layout.snap(pu_dx + pu_probe.gates[0].center[0] + PAD_SHIFT)
    across = (pitch - pad_x - layout.CELL_PAD_SIDE) - (pad_x + layout.CELL_PAD_SIDE)
    along = math.sqrt(max(POLY_SPACE ** 2 - across ** 2, 0.0))

    # The low pad keeps 0.235 um from row B's diffusion, less along y where it lies beside it across x
    pu_right = pu_dx + pu_probe.diff.right
    beside = max((pitch - pad_x - CUT) - pu_right, 0.0)
    latch_pad = layout.snap_up(math.sqrt(max(PAD_PDIFF ** 2 - beside ** 2, 0.0)) + CUT)
    latch_gap = layout.snap_up(2 * latch_pad + max(2 * layout.CELL_PAD_END + along, 2 * CUT + LI_SPACE))

    # The n-tap goes into row C's span on the x = 0 edge where that row's diffusion leaves it room,
    # otherwise between rows B and C, which then need more space
    tap_in_row = pitch - pu_right >= TAP_WIDE / 2 + TAP_DIFF
    if not tap_in_row:
        latch_gap = max(latch_gap, LATCH_TAP_GAP)
    return pad_x, latch_pad, latch_gap, tap_in_row


def place_rows(block, devices, floor):
    """Rows A and B placed, rows C and D turned copies of them, each gate labelled with its role."""
    rows = {}
    for role, key, bottom in (("PD_L", "pd", floor.a_bottom), ("PG_L", "pg", floor.a_bottom),
                              ("PU_L", "pu", floor.b_bottom)):
        device = getattr(devices, key)
        rows[role] = block.place(device, floor.offsets[key], bottom - block.probe(device).diff.bottom)
    for role in ("PD", "PG", "PU"):
        placed = rows[role + "_L"]
        rows[role + "_R"] = block.place(placed.device, *floor.turned(placed.dx, placed.dy), turned=True)
    for role, placed in rows.items():
        block.label("text", role, *placed.gates[0].center)
    return rows


def latch(block, floor, rows):
    """The cross-coupled pair in its inverter-pair form, with the high pad between rows B and C."""
    low_x, low_y = layout.cross_inverters(block, rows["PD_L"], rows["PU_L"], floor.pad, floor.turned)

    # Nitride cut over both pads, run to the edges where the neighbours' pads come close
    pad_y = floor.pad[1]
    low = Box(low_x - CUT - NPC_ENCLOSE, low_y - CUT - NPC_ENCLOSE, floor.pitch, pad_y + CUT + NPC_ENCLOSE)
    block.box("npc", low)
    block.rect("npc", 0.0, pad_y - CUT - NPC_ENCLOSE, low.left, pad_y + CUT + NPC_ENCLOSE)


def word_line_pads(block, floor, rows):
    """Each PG's poly out to a pad on an edge along y, PG_L's on the lower edge and PG_R's on the upper."""
    pad_x = floor.pitch - WORD_PAD
    pads = ((pad_x, floor.base), (floor.pitch - pad_x, floor.top))
    lower, upper = rows["PG_L"].gates[0], rows["PG_R"].gates[0]
    block.rect("poly", lower.left, floor.base, lower.right, lower.bottom)
    block.rect("poly", upper.left, upper.top, upper.right, floor.top)
    for x, y in pads:
        word_pad(block, x, y, floor.pitch)
    return pads


def bitline_contacts(block, floor, rows, names):
    """PG's outer contact on the edge, with a met1 bitline along x."""
    bit_y = rows["PG_L"].right.center[1]
    cut_and_image(block, "mcon", floor.pitch, bit_y, floor)
    line = Box(-LINE_END, bit_y - BITLINE / 2, floor.pitch + LINE_END,
               bit_y + BITLINE / 2)
    layout.box_and_image(block, "met1", line, floor.turned)
    block.label("met1_label", names[0], floor.pitch / 2, bit_y)
    block.label("met1_label", names[1], *floor.turned(floor.pitch / 2, bit_y))


def power_lines(block, floor, rows):
    """VSS and VDD met1 lines along x from contacts on the x = 0 edge. Returns the y of each pair."""
    # VSS above row A, on PD's source strip carried up past the row
    ground_y = floor.a_top + GROUND_LINE
    layout.box_and_image(block, "li1", Box(-CUT, rows["PD_L"].left.top, CUT, ground_y + CUT), floor.turned)

    # VDD on the pull-up's source contact
    supply_y = rows["PU_L"].left.center[1]

    # An mcon and a met1 line on each
    for y in (ground_y, supply_y):
        cut_and_image(block, "mcon", 0.0, y, floor)
        line = Box(-LINE_END, y - RAIL / 2, floor.pitch + LINE_END, y + RAIL / 2)
        layout.box_and_image(block, "met1", line, floor.turned)
    return (ground_y, 2 * floor.centre - ground_y), (supply_y, 2 * floor.centre - supply_y)


def nwell_tap(block, floor, rows):
    """The n-tap on the x = 0 edge, in row C's span or between rows B and C. Returns the tap."""
    if floor.tap_in_row:
        # In row C's span, 0.17 um above the qb li1 that comes down from row C's drain (li.3), and
        # joined to row C's VDD line by its own mcon
        c_bottom = 2 * floor.centre - floor.b_top
        y = c_bottom + layout.CELL_STRIP_END + LI_SPACE + CUT
        tap = Box(-TAP_WIDE / 2, y - TAP_HIGH / 2, TAP_WIDE / 2, y + TAP_HIGH / 2)
        block.rect("li1", -CUT - layout.CELL_LI_END, y - CUT, CUT + layout.CELL_LI_END, y + CUT)
        block.mcon(0.0, y)
        implant = layout.cell_tap(block, "ntap", tap)

        # Run up into row D's implant, which would otherwise sit under 0.38 um away (nsdm.1)
        block.box("nsdm", Box(implant.left, implant.top, implant.right, 2 * floor.centre - floor.a_top))
    else:
        # Above row B, 0.27 um clear of its diffusion, joined on li1 to the pull-up's source strip
        tap = Box(-NTAP_WIDE / 2, floor.b_top + TAP_DIFF, NTAP_WIDE / 2, floor.b_top + TAP_DIFF + NTAP_HIGH)
        block.rect("li1", -CUT, rows["PU_L"].left.top - JOIN, CUT, tap.center[1] + CUT + layout.CELL_LI_END)
        layout.cell_tap(block, "ntap", tap)
    return tap


def implants_and_well(block, floor, rows, ntap):
    """Implants whole over each row and one nwell over both pull-ups and the n-tap."""
    implant = pdk.RULES["implant_enclose"]
    nfets = [box for role in ("PD_L", "PG_L") for box in rows[role].boxes("diff")]
    rows_a = Box(min(box.left for box in nfets), floor.a_bottom, max(box.right for box in nfets), floor.a_top)
    layout.box_and_image(block, "nsdm", layout.grown(rows_a, implant), floor.turned)

    # The next column's row D implant comes within 0.38 um across a short upper end (nsdm.1), so both run to the edge
    row_d = floor.image(rows_a)
    if floor.top - row_d.top - implant < pdk.RULES["implant_space"] / 2:
        block.rect("nsdm", row_d.left - implant, row_d.top, row_d.right + implant, floor.top)

    pfet, well = rows["PU_L"].diff, pdk.RULES["nwell_enclose_pdiff"]
    layout.box_and_image(block, "psdm", layout.grown(pfet, implant), floor.turned)
    block.rect("nwell", min(pfet.left, floor.image(pfet).left, ntap.left) - well, pfet.bottom - well,
               max(pfet.right, floor.image(pfet).right) + well, floor.image(pfet).top + well)


def cut_and_image(block, layer, x, y, floor):
    """A cut at (x, y) and one at its image on the other side."""
    block.cut(layer, x, y)
    block.cut(layer, *floor.turned(x, y))


def draw(sizes, name="cell6t", devices_folder=None):
    """The thin 6T cell, drawn on its side and turned so that bitlines run up and word lines across.

    The word-line contacts and the p-tap sit on the edges along y, so that mirrored neighbours share
    them. The rails and the word line run on met2 across the bitlines.
    """
    block = layout.Block(name)
    cell = core(block, sizes, devices_folder=devices_folder)
    word_line(block, cell)
    rails(block, cell)
    substrate_tap(block, cell.rows["PD_L"].left)
    boundary_and_turn(block, cell.pitch, cell.top)
    return block


def word_line(block, cell):
    """WL on met2 at the middle, with met1 over from both pads."""
    word_x = layout.snap_down(cell.pitch / 2)
    for x, y in cell.word_pads:
        block.via(word_x, y)
        block.rect("met1", min(x, word_x), y - RAIL / 2, max(x, word_x), y + RAIL / 2)
    block.rect("met2", word_x - RAIL / 2, 0.0, word_x + RAIL / 2, cell.top)
    block.label("met2_label", "WL", word_x, cell.top / 2)


def rails(block, cell):
    """VSS on met2 along x = 0 and VDD along the pitch, each with a via on its two met1 lines."""
    for x, lines, net in ((0.0, cell.ground_lines, "VSS"), (cell.pitch, cell.supply_lines, "VDD")):
        for y in lines:
            block.via(x, y)
        block.rect("met2", x - RAIL / 2, 0.0, x + RAIL / 2, cell.top)
        block.label("met2_label", net, x, cell.top / 2)


# Pieces that cell8t draws the same way

def word_pad(block, x, y, pitch):
    """A word-line contact at (x, y) on the lower or upper edge: poly pad, licon, li1 and mcon.

    The nitride cut runs on to the nearer side edge, since the mirrored neighbour's would otherwise
    come closer than the npc spacing. The poly from the gate to the pad is the caller's.
    """
    block.rect("poly", x - layout.CELL_PAD_SIDE, y - layout.CELL_PAD_END, x + layout.CELL_PAD_SIDE,
               y + layout.CELL_PAD_END)
    block.cut("licon", x, y)
    block.rect("li1", x - CUT - layout.CELL_LI_END, y - CUT, x + CUT + layout.CELL_LI_END, y + CUT)
    if x > pitch / 2:
        block.rect("npc", x - CUT - NPC_ENCLOSE, y - CUT - NPC_ENCLOSE, pitch, y + CUT + NPC_ENCLOSE)
    else:
        block.rect("npc", 0.0, y - CUT - NPC_ENCLOSE, x + CUT + NPC_ENCLOSE, y + CUT + NPC_ENCLOSE)
    block.mcon(x, y)


def substrate_tap(block, strip):
    """The p-tap centred on the corner at the origin, with its li1 joined up to the VSS source strip above."""
    layout.cell_tap(block, "ptap", Box(-TAP_WIDE / 2, -TAP_HIGH / 2, TAP_WIDE / 2, TAP_HIGH / 2))
    block.rect("li1", -CUT, -CUT - layout.CELL_LI_END, CUT, CUT + layout.CELL_LI_END)
    block.rect("li1", -CUT, 0.0, CUT, strip.bottom + JOIN)


def boundary_and_turn(block, pitch, height):
    """The cell boundary, then everything turned so that the bitlines run along y."""
    block.rect("boundary", 0.0, 0.0, pitch, height)
    block.turn(pitch)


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
