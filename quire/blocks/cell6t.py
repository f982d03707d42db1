"""The 6T bit cell: two cross-coupled inverters and two pass gates on WL."""

import math
from typing import Callable, NamedTuple

from quire import layout, pdk, schematic, sizing
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, PFET, Port

# Thin-cell spacings in um, each from the rules named
WELL_GAP = 0.52       # ndiff to nwell 0.34 (diff/tap.9) and nwell over pdiff 0.18 (diff/tap.8)
END_CONTACT = 0.275   # poly contact to diffusion 0.19 (licon.14) and half a contact
END_TAP = 0.36        # tap to diffusion 0.27 (diff/tap.3) and half of the 0.18 um p-tap
LATCH_TAP_GAP = 1.24  # rows B and C apart with the n-tap between them, clear of the high pad (licon.14, li.3)
PAD_PDIFF = 0.235     # poly contact to p-diffusion (licon.9)
PAD_SIDE = layout.CELL_PAD_SIDE
PAD_END = layout.CELL_PAD_END
WORD_PAD = 0.25       # word-line contact from the edge: its li1, 0.08 um past the cut, clears the next row's by 0.17 um
POLY_DIFF = 0.075     # poly on field to diffusion (poly.4)
CUT = 0.085           # half a licon or mcon
LI_SPACE = 0.17       # li1 to li1 (li.3)
POLY_SPACE = 0.21     # poly to poly (poly.2)
LI_END = layout.CELL_LI_END
TAP_WIDE = 0.41       # p-tap across, 0.12 um of tap each side of its contact (licon.7)
TAP_HIGH = 0.18
NTAP_WIDE = 0.17      # n-tap, 0.055 um clear of the inverter's poly (poly.5)
NTAP_HIGH = 0.42      # tall enough for the 0.0701 um2 tap area (nsd.10b)
TAP_DIFF = 0.27
RAIL = 0.26           # met2 rails and met1 lines under vias
LINE_END = 0.145      # a met1 line past the edge contact's centre, 0.06 um past the cut (met1 enclosure of mcon)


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


def core(block, sizes, base=0.0, bitlines=("BL", "BLB"), devices_folder=None):
    """Rows A to D of the thin cell with their latch, bitlines, supply lines and n-tap, drawn on
    their side above y = base.

    It is drawn with x along the bitline and y along the word line. Row A holds PD and PG of the q
    side, rows B and C the two pull-ups in one nwell, and row D PG and PD of the qb side. Rows C and
    D are rows A and B turned by 180 degrees about the cell's centre, so that q and qb carry the same
    wiring. VSS, VDD and bitline contacts sit centred on the edges along x. The word-line pads sit at
    y = base and at the top, each taken up to met1. The cell adds its taps, rails and word lines.
    """
    Box = layout.Box

    pd = Device("nfet", sizes["pd"]["w"], sizes["pd"]["l"], topc=False, botc=False)
    pg = Device("nfet", sizes["pg"]["w"], sizes["pg"]["l"], topc=False, botc=False)
    pu = Device("pfet", sizes["pu"]["w"], sizes["pu"]["l"], topc=False, botc=False)
    if pg.w > pd.w + 1e-9:
        raise QuireError(f"{block.name}: the thin cell needs PG no wider than PD")
    if pd == pg:
        raise QuireError(f"{block.name}: PD and PG of one size give a cell ratio of 1")
    block.load_devices([pd, pg, pu], devices_folder)

    # Implants and the well are drawn whole over each row
    for device, layer in ((pd, "nsdm"), (pg, "nsdm"), (pu, "psdm"), (pu, "nwell")):
        block.drop(device, layer)

    # Where PG is narrower than PD, the diffusion steps between their gates. PD's drain then ends
    # 0.04 um past its contacts (licon.5a) so that PG's gate can keep 0.075 um from it (poly.4), and
    # PG's own contacts on that side, which would land half on PD's, are removed.
    step = pg.w < pd.w - 1e-9
    if step:
        probe = block.probe(pd)
        drain_edge = max(box.right for box in probe.boxes("licon")) + layout.DIFF_ENCLOSE_LICON
        block.reshape(pd, "diff", probe.diff, Box(probe.diff.left, probe.diff.bottom, drain_edge, probe.diff.top))
        probe = block.probe(pg)
        strip = probe.left
        for cut in [box for box in probe.boxes("licon") if box.right <= strip.right + 1e-6]:
            block.reshape(pg, "licon", cut)
        block.reshape(pg, "li1", strip)

    # Columns: VSS and VDD contacts at x = 0, the storage-node contacts, the bitline contact at the pitch
    pd_probe, pg_probe, pu_probe = block.probe(pd), block.probe(pg), block.probe(pu)
    pd_dx = -pd_probe.left.center[0]
    if step:
        pg_dx = pd_dx + pd_probe.diff.right + POLY_DIFF - pg_probe.gates[0].left
    else:
        pg_dx = pd_dx + pd_probe.right.center[0] - pg_probe.left.center[0]
    pitch = layout.snap(pg_dx + pg_probe.right.center[0])
    pu_dx = -pu_probe.left.center[0]

    # Cross-coupling pads: each sits just beside its own inverter's gate line. Where the two pads come
    # within 0.21 um across x (poly.2) they must also be that far apart along y.
    pad_x = layout.snap(pu_dx + pu_probe.gates[0].center[0] + 0.075)
    across = (pitch - pad_x - PAD_SIDE) - (pad_x + PAD_SIDE)
    along = math.sqrt(max(POLY_SPACE ** 2 - across ** 2, 0.0))

    # The low pad keeps 0.235 um from row B's diffusion, less along y where it lies beside it across x
    pu_right = pu_dx + pu_probe.diff.right
    beside = max((pitch - pad_x - CUT) - pu_right, 0.0)
    latch_pad = layout.snap_up(math.sqrt(max(PAD_PDIFF ** 2 - beside ** 2, 0.0)) + CUT)
    latch_gap = layout.snap_up(2 * latch_pad + max(2 * PAD_END + along, 2 * CUT + LI_SPACE))

    # The n-tap goes into row C's span on the x = 0 edge where that row's diffusion leaves it room,
    # otherwise between rows B and C, which then need more space
    tap_in_row = pitch - (pu_dx + pu_probe.diff.right) >= TAP_WIDE / 2 + TAP_DIFF
    if not tap_in_row:
        latch_gap = max(latch_gap, LATCH_TAP_GAP)

    # Rows along y
    a_bottom = base + END_TAP
    a_top = a_bottom + pd.w
    b_bottom = a_top + WELL_GAP
    b_top = b_bottom + pu.w
    centre = b_top + latch_gap / 2
    top = base + layout.snap(2 * centre - a_bottom + END_CONTACT - base)

    def turned(x, y):
        return pitch - x, 2 * centre - y

    def image(box):
        return layout.turned_box(box, turned)

    def both(layer, box):
        layout.box_and_image(block, layer, box, turned)

    def both_cut(layer, x, y):
        block.cut(layer, x, y)
        block.cut(layer, *turned(x, y))

    rows = {
        "PD_L": block.place(pd, pd_dx, a_bottom - pd_probe.diff.bottom),
        "PG_L": block.place(pg, pg_dx, a_bottom - pg_probe.diff.bottom),
        "PU_L": block.place(pu, pu_dx, b_bottom - pu_probe.diff.bottom),
    }
    for role in ("PD", "PG", "PU"):
        placed = rows[role + "_L"]
        rows[role + "_R"] = block.place(placed.device, *turned(placed.dx, placed.dy), turned=True)
    for role, placed in rows.items():
        block.label("text", role, *placed.gates[0].center)

    # Latch: the cross-coupled pair in its inverter-pair form, with the high pad between rows B and C
    pad_y = 2 * centre - (b_top + latch_pad)
    low_x, low_y = layout.cross_inverters(block, rows["PD_L"], rows["PU_L"], (pad_x, pad_y), turned)

    # Nitride cut over both pads, run to the edges where the neighbours' pads come close
    low = Box(low_x - CUT - 0.1, low_y - CUT - 0.1, pitch, pad_y + CUT + 0.1)
    block.box("npc", low)
    block.rect("npc", 0.0, pad_y - CUT - 0.1, low.left, pad_y + CUT + 0.1)

    # Word-line pads: each PG's poly runs out to a pad on an edge along y, with its li1 and mcon
    pad_edge_x = pitch - WORD_PAD
    pg_gate = rows["PG_L"].gates[0]
    top_gate = rows["PG_R"].gates[0]
    word_pads = ((pad_edge_x, base), (pitch - pad_edge_x, top))
    for (x, y), poly in zip(word_pads, (Box(pg_gate.left, base, pg_gate.right, pg_gate.bottom),
                                         Box(top_gate.left, top_gate.top, top_gate.right, top))):
        block.box("poly", poly)
        block.rect("poly", x - PAD_SIDE, y - PAD_END, x + PAD_SIDE, y + PAD_END)
        block.cut("licon", x, y)
        block.rect("li1", x - CUT - LI_END, y - CUT, x + CUT + LI_END, y + CUT)
        if x > pitch / 2:
            block.rect("npc", x - CUT - 0.1, y - CUT - 0.1, pitch, y + CUT + 0.1)
        else:
            block.rect("npc", 0.0, y - CUT - 0.1, x + CUT + 0.1, y + CUT + 0.1)
        block.mcon(x, y)

    # Bitlines: PG's outer contact on the edge, met1 along x
    bit_y = rows["PG_L"].right.center[1]
    both_cut("mcon", pitch, bit_y)
    both("met1", Box(-LINE_END, bit_y - 0.145, pitch + LINE_END, bit_y + 0.145))
    block.label("met1_label", bitlines[0], pitch / 2, bit_y)
    block.label("met1_label", bitlines[1], *turned(pitch / 2, bit_y))

    # VSS: PD source strip up past row A to a met1 line
    ground_y = a_top + 0.21
    both("li1", Box(-CUT, rows["PD_L"].left.top, CUT, ground_y + CUT))
    both_cut("mcon", 0.0, ground_y)
    both("met1", Box(-LINE_END, ground_y - RAIL / 2, pitch + LINE_END, ground_y + RAIL / 2))

    # VDD: pull-up source contacts to met1 lines
    supply_y = rows["PU_L"].left.center[1]
    both_cut("mcon", 0.0, supply_y)
    both("met1", Box(-LINE_END, supply_y - RAIL / 2, pitch + LINE_END, supply_y + RAIL / 2))

    # N-tap on the x = 0 edge
    if tap_in_row:
        # In row C's span, 0.17 um above the qb li1 that comes down from row C's drain (li.3), and
        # joined to row C's VDD line by its own mcon
        c_bottom = 2 * centre - b_top
        ntap_y = c_bottom + layout.CELL_STRIP_END + LI_SPACE + CUT
        ntap = Box(-TAP_WIDE / 2, ntap_y - TAP_HIGH / 2, TAP_WIDE / 2, ntap_y + TAP_HIGH / 2)
        block.rect("li1", -CUT - LI_END, ntap_y - CUT, CUT + LI_END, ntap_y + CUT)
        block.mcon(0.0, ntap_y)
    else:
        # Above row B, 0.27 um clear of its diffusion, joined on li1 to the pull-up's source strip
        ntap = Box(-NTAP_WIDE / 2, b_top + TAP_DIFF, NTAP_WIDE / 2, b_top + TAP_DIFF + NTAP_HIGH)
        ntap_y = ntap.center[1]
        block.rect("li1", -CUT, rows["PU_L"].left.top - 0.01, CUT, ntap_y + CUT + LI_END)
    implant = layout.cell_tap(block, "ntap", ntap)
    if tap_in_row:
        # Run up into row D's implant, which would otherwise sit under 0.38 um away (nsdm.1)
        block.box("nsdm", Box(implant.left, implant.top, implant.right, 2 * centre - a_top))

    # Implants and well, whole over the rows
    nfets = [box for role in ("PD_L", "PG_L") for box in rows[role].boxes("diff")]
    rows_a = Box(min(b.left for b in nfets), a_bottom, max(b.right for b in nfets), a_top)
    both("nsdm", layout.grown(rows_a, 0.125))

    # The next column's row D implant comes within 0.38 um across a short upper end (nsdm.1), so both run to the edge
    if top - image(rows_a).top - 0.125 < 0.19:
        block.rect("nsdm", image(rows_a).left - 0.125, image(rows_a).top, image(rows_a).right + 0.125, top)
    pfet = rows["PU_L"].diff
    both("psdm", layout.grown(pfet, 0.125))
    block.rect("nwell", min(pfet.left, image(pfet).left, ntap.left) - 0.18, pfet.bottom - 0.18,
               max(pfet.right, image(pfet).right) + 0.18, image(pfet).top + 0.18)

    return Core(pitch, top, centre, rows, turned, word_pads,
                (ground_y, 2 * centre - ground_y), (supply_y, 2 * centre - supply_y))


def draw(sizes, name="cell6t", devices_folder=None):
    """The thin 6T cell, drawn on its side and turned so that bitlines run up and word lines across.

    The word-line contacts and the p-tap sit on the edges along y, so that mirrored neighbours share
    them. The rails and the word line run on met2 across the bitlines.
    """
    block = layout.Block(name)
    cell = core(block, sizes, devices_folder=devices_folder)
    pitch, height = cell.pitch, cell.top
    Box = layout.Box

    # Word line on met2 at the middle, met1 over from both pads
    word_x = layout.snap_down(pitch / 2)
    for x, y in cell.word_pads:
        block.via(word_x, y)
        block.rect("met1", min(x, word_x), y - RAIL / 2, max(x, word_x), y + RAIL / 2)
    block.rect("met2", word_x - RAIL / 2, 0.0, word_x + RAIL / 2, height)
    block.label("met2_label", "WL", word_x, height / 2)

    # VSS rail on x = 0
    for y in cell.ground_lines:
        block.via(0.0, y)
    block.rect("met2", -RAIL / 2, 0.0, RAIL / 2, height)
    block.label("met2_label", "VSS", 0.0, height / 2)

    # P-tap on the corner, joined on li1 to the PD source strip
    layout.cell_tap(block, "ptap", Box(-TAP_WIDE / 2, -TAP_HIGH / 2, TAP_WIDE / 2, TAP_HIGH / 2))
    block.rect("li1", -CUT, -CUT - LI_END, CUT, CUT + LI_END)
    block.rect("li1", -CUT, 0.0, CUT, cell.rows["PD_L"].left.bottom + 0.01)

    # VDD rail on x = pitch
    for y in cell.supply_lines:
        block.via(pitch, y)
    block.rect("met2", pitch - RAIL / 2, 0.0, pitch + RAIL / 2, height)
    block.label("met2_label", "VDD", pitch, height / 2)

    # Cell boundary, then turned so that the bitlines run along y
    block.rect("boundary", 0.0, 0.0, pitch, height)
    block.turn(pitch)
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
