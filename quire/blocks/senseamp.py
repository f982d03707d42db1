"""The StrongARM sense amplifier."""

from dataclasses import dataclass

from quire import layout, pdk, schematic, sizing
from quire.layout import ring_hole, snap_down, snap_up
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, PFET, Port

RULES = pdk.RULES


# Layout

ROW_CLEARANCE = 0.3   # from a row's outermost shapes to the ring or tap bar beside it
LATCH_GAP = 1.0       # from the nfet row's top edge to the pfet row's bottom edge
GATE_COLUMN = 0.42    # each latch half's gate column from the axis, clear of the SAE wire on it
HALF_WIRE = layout.WIRE / 2   # half a via pad's width, 0.055 um past the cut (via.4a, m2.4)
# Half a via pad's length, 0.085 um past the cut (via.5a, m2.5)
VIA_PAD_END = RULES["via_size"] / 2 + RULES["met1_enclose_via_end"]
# From a vertical wire's centre to a neighbouring mcon's centre on met1: the mcon pad or track end,
# the met1 spacing and the wire's half width
CLEARANCE = layout.TRACK_END + RULES["met1_space"] + HALF_WIRE
TRACK_ENDS_APART = 2 * layout.TRACK_END + RULES["met1_space"]   # end cuts of two facing met1 tracks (m1.2)
MET2_PITCH = layout.WIRE + RULES["met2_space"]   # met2 wires side by side (m2.2)
BAR_MARGIN = 0.2      # the tap bars' ends past the inverters' well edge and past the ring
LABEL_RISE = 0.2      # a port label above the lower edge, on its met2 wire

# Groups whose fingers carry a source and a drain track
TRACKED = ("tail", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p")

# Device names and nets of the two halves, and the met2 level on which each crosses to the other
HALVES = (
    {"sign": -1, "outer": "left", "q": "qa", "d": "da", "out": "OUT", "crossing": 1,
     "latch": ("MNA", "MPA"), "inverter": ("MINA", "MIPA"), "reset": ("MRA", "MRC")},
    {"sign": 1, "outer": "right", "q": "qb", "d": "db", "out": "OUTB", "crossing": 0,
     "latch": ("MNB", "MPB"), "inverter": ("MINB", "MIPB"), "reset": ("MRB", "MRD")},
)


@dataclass(frozen=True)
class Parts:
    """The generated devices, one of each sizing group but the input pair."""
    tail: Device
    latch_n: Device
    latch_p: Device
    inverter_n: Device
    inverter_p: Device
    reset: Device
    comp: Device


@dataclass(frozen=True)
class Rows:
    """Heights of the rows' edges, tracks and bars."""
    nfet_top: float       # latch and inverter nfets, top-aligned
    pfet_bottom: float    # latch, reset and inverter pfets, bottom-aligned
    nfet_drain: float
    nfet_source: float
    pfet_drain: float
    pfet_source: float
    levels: tuple         # the two met2 cross-coupling levels in the latch gap
    supply_bar: float
    tail_top: float
    ground_bar: float
    comp_top: float
    comp_bottom: float
    lower_edge: float     # where BL, BLB and SAE enter


@dataclass(frozen=True)
class Columns:
    """Distances from the axis, alike in both halves."""
    latch: float
    reset_q: float        # the reset pfet on q
    reset_d: float        # the reset pfet on d, the far one
    d_riser: float        # d's met1 riser to the far reset pfet
    reset_gate: float     # the reset gates' contact, between the two
    inverter: float
    inverter_gate: float  # the inverter's gate column
    edge: float           # the tap bars' ends
    bitline: float        # BL and BLB over the input pair
    input_riser: float    # da and db
    tail_drop: float


@dataclass(frozen=True)
class Half:
    """One half's placed devices, with its entry of HALVES."""
    entry: dict
    latch: tuple          # nfet, pfet
    inverter: tuple       # nfet, pfet
    reset_q: layout.Placed
    reset_d: layout.Placed

    @property
    def sign(self):
        return self.entry["sign"]

    def sources(self, placed):
        """The x of a placed device's source strips, counted from the half's outer side."""
        return [strip.center[0] for strip in layout.strips_from(placed, self.entry["outer"])[0]]

    def drains(self, placed):
        return [strip.center[0] for strip in layout.strips_from(placed, self.entry["outer"])[1]]


def draw(sizes, name="senseamp", devices_folder=None):
    """The StrongARM sense amplifier, its two halves mirror images about x = 0.

    From the bottom: the kickback-cancelling pair, the VSS tap bar, the tail device, the ABBA input pair
    inside its p-tap ring, the nfet latch, then the pfet latch and the reset pfets under the VDD tap bar.
    Each half holds the latch inverter (MNA under MPA) with its reset pfets beside the pfet, and the
    output inverter outside them.
    """
    check_widths(sizes, name)
    block = layout.Block(name)
    parts = load_parts(block, sizes, devices_folder)
    row, ring = draw_input_pair(block, sizes["input"], devices_folder)
    rows = plan_rows(block, parts, ring, name)
    columns = plan_columns(block, parts, row, ring, name)
    tail_gate = draw_tail(block, parts.tail, row, ring, rows, columns)
    tie_ring_to_ground_bar(block, ring, rows)
    draw_bitlines(block, row, ring, rows)
    draw_kickback_pair(block, parts.comp, rows, columns, name)
    draw_input_risers(block, row, ring, rows, columns)
    for entry in HALVES:
        reset_gate = draw_half(block, parts, entry, rows, columns)
    draw_sae(block, ring, rows, columns, tail_gate, reset_gate)
    draw_shield(block, rows, columns)
    draw_tap_bars(block, rows, columns)
    draw_implants_and_well(block, parts, rows, columns)
    return block


# Devices and the input pair

def check_widths(sizes, name):
    """Refuse a finger with no room for a source and a drain track, before Magic starts."""
    least = 2 * layout.EDGE_TRACK + layout.TRACK_PITCH
    for group in TRACKED:
        if sizes[group]["w"] < least - 1e-9:
            raise QuireError(f"{name}: {group}.w = {sizes[group]['w']} um is too narrow for a source and a "
                             f"drain track, at least {least:.2f} um")


def generated(size, kind, gate_side):
    """A device of one sizing group with its gate contacts on one side, top or bottom."""
    return Device(kind, size["w"], size["l"], nf=size["fingers"], topc=gate_side == "top",
                  botc=gate_side == "bottom")


def load_parts(block, sizes, folder):
    parts = Parts(tail=generated(sizes["tail"], "nfet", "bottom"),
                  latch_n=generated(sizes["latch_n"], "nfet", "top"),
                  latch_p=generated(sizes["latch_p"], "pfet", "bottom"),
                  inverter_n=generated(sizes["inverter_n"], "nfet", "top"),
                  inverter_p=generated(sizes["inverter_p"], "pfet", "bottom"),
                  reset=generated(sizes["reset"], "pfet", "top"),
                  comp=generated(sizes["comp"], "nfet", "bottom"))
    block.load_devices([parts.tail, parts.latch_n, parts.latch_p, parts.inverter_n, parts.inverter_p, parts.reset,
                        parts.comp], folder)

    # One nwell over the pfet row, since each generated well would reach into the nfet row
    for pfet in (parts.latch_p, parts.inverter_p, parts.reset):
        block.drop(pfet, "nwell")
    return parts


def strip_offsets(block, device):
    """The x of each contact strip of a device at the origin, from left to right."""
    return [strip.center[0] for strip in block.probe(device).strips]


def diff_height(block, device):
    return block.probe(device).diff.height


def half_width(block, device):
    return block.probe(device).diff.width / 2


def poly_reach(block, *devices):
    """How far the devices' poly reaches from their centre, to either side."""
    return max(max(-box.left, box.right) for device in devices for box in block.probe(device).boxes("poly"))


def reach(block, device, side):
    """How far a device's poly, li1 and npc reach past its diffusion on one side, top or bottom."""
    probe = block.probe(device)
    shapes = [box for layer in ("poly", "li1", "npc") for box in probe.boxes(layer)]
    if side == "top":
        return max(box.top for box in shapes) - probe.diff.top
    return probe.diff.bottom - min(box.bottom for box in shapes)


def draw_input_pair(block, size, folder):
    """The ABBA input pair inside its p-tap guard ring. Returns the row and the ring's outer box.

    Draw it before anything else, since the ring's hole is the extent of all that the block holds.
    """
    row = layout.abba_pair(block, "nfet", size["w"], size["l"], gates=("BL", "BLB"), drains=("da", "db"),
                           source="tail", dummy_gate="VSS", folder=folder)
    ring = layout.guard_ring(block, "ptap", ring_hole(block), "VSS")

    # The dummies sit beside A's outer fingers only, so their gates go to the quiet ring rather than to
    # tail, which falls when SAE fires and would otherwise pull BL more than BLB.
    row.tie_dummies(ring)
    return row, ring


# Floorplan

def plan_rows(block, parts, ring, name):
    """Stack the rows out from the ring: the latch rows above it, and the tail, the VSS bar and the
    kickback-cancelling pair below it."""
    nfet_top = snap_up(ring.top + ROW_CLEARANCE + max(diff_height(block, device) + reach(block, device, "bottom")
                                                      for device in (parts.latch_n, parts.inverter_n)))
    pfet_bottom = round(nfet_top + LATCH_GAP, 6)
    pfet_top = max(pfet_bottom + diff_height(block, device) + reach(block, device, "top")
                   for device in (parts.latch_p, parts.reset, parts.inverter_p))
    pfet_drain = pfet_bottom + layout.EDGE_TRACK

    tail_top = snap_down(ring.bottom - ROW_CLEARANCE - reach(block, parts.tail, "top"))
    ground_bar = snap_down(tail_top - diff_height(block, parts.tail) - reach(block, parts.tail, "bottom")
                           - ROW_CLEARANCE - layout.RING_TAP / 2)
    comp_top = snap_down(ground_bar - layout.RING_TAP / 2 - ROW_CLEARANCE - reach(block, parts.comp, "top"))
    comp_bottom = comp_top - diff_height(block, parts.comp)

    return Rows(nfet_top=nfet_top,
                pfet_bottom=pfet_bottom,
                nfet_drain=nfet_top - layout.EDGE_TRACK,
                nfet_source=nfet_top - layout.EDGE_TRACK - layout.TRACK_PITCH,
                pfet_drain=pfet_drain,
                pfet_source=pfet_bottom + layout.EDGE_TRACK + layout.TRACK_PITCH,
                levels=crossing_levels(block, parts.latch_n, nfet_top, pfet_drain, name),
                supply_bar=snap_up(pfet_top + ROW_CLEARANCE + layout.RING_TAP / 2),
                tail_top=tail_top,
                ground_bar=ground_bar,
                comp_top=comp_top,
                comp_bottom=comp_bottom,
                lower_edge=snap_down(comp_bottom - reach(block, parts.comp, "bottom") - ROW_CLEARANCE))


def crossing_levels(block, latch_n, nfet_top, pfet_drain, name):
    """The two met2 levels in the latch gap, the lower in line with the latch nfets' gate contacts."""
    probe = block.probe(latch_n)
    lower = layout.snap(nfet_top + probe.pads("top")[0].center[1] - probe.diff.top)
    upper = round(lower + layout.TRACK_PITCH, 6)
    if upper + VIA_PAD_END + RULES["met1_space"] > pfet_drain - layout.TRACK / 2 + 1e-9:
        raise QuireError(f"{name}: the latch gap of {LATCH_GAP} um has no room for two cross-coupling levels")
    return lower, upper


def plan_columns(block, parts, row, ring, name):
    """Each half's columns outward from the axis: the latch, the two reset pfets and the output inverter,
    and the met2 wires over the input pair."""
    latch = latch_column(block, parts)
    reset_q, reset_d, d_riser = reset_columns(block, parts, latch, name)
    inverter, inverter_gate = inverter_columns(block, parts, latch, reset_d, d_riser)
    widest = max(half_width(block, parts.inverter_p), half_width(block, parts.inverter_n))
    edge = snap_up(max(inverter + widest + RULES["nwell_enclose_pdiff"], ring.right) + BAR_MARGIN)
    bitline, input_riser, tail_drop = input_columns(row, name)

    # The reset gates' contact is snapped up so that both halves round alike
    return Columns(latch=latch, reset_q=reset_q, reset_d=reset_d, d_riser=d_riser,
                   reset_gate=snap_up((reset_q + reset_d) / 2), inverter=inverter, inverter_gate=inverter_gate,
                   edge=edge, bitline=bitline, input_riser=input_riser, tail_drop=tail_drop)


def latch_column(block, parts):
    """The latch devices' centre, with their strips clear of SAE on the axis and their drains clear of
    the gate column."""
    return snap_up(max(max(max(offsets) + CLEARANCE, max(offsets[1::2]) + GATE_COLUMN + CLEARANCE)
                       for offsets in (strip_offsets(block, parts.latch_n), strip_offsets(block, parts.latch_p))))


def reset_columns(block, parts, latch, name):
    """The reset pfets beside the latch pfet, the one on q clear of the latch's gate plate, and d's riser
    to the far one."""
    reset_half_width = half_width(block, parts.reset)
    reset_q = snap_up(max(latch + half_width(block, parts.latch_p) + RULES["diff_space"] + reset_half_width,
                          latch + poly_reach(block, parts.latch_n, parts.latch_p) + RULES["poly_space"]
                          + poly_reach(block, parts.reset)))
    reset_d = snap_up(reset_q + 2 * reset_half_width + RULES["diff_space"])

    # d's riser clear of the latch nfet's outermost drain
    drains = strip_offsets(block, parts.reset)[1::2]
    d_riser = reset_d - max(drains)
    outer_drain = latch - min(strip_offsets(block, parts.latch_n)[1::2])
    if d_riser < outer_drain + CLEARANCE:
        reset_d = snap_up(reset_d + outer_drain + CLEARANCE - d_riser)
        d_riser = reset_d - max(drains)
    if d_riser - (reset_q - min(drains)) < TRACK_ENDS_APART - 1e-9:
        raise QuireError(f"{name}: the drains of the two reset pfets come too close")
    return reset_q, reset_d, d_riser


def inverter_columns(block, parts, latch, reset_d, d_riser):
    """The output inverter's centre, outside the reset pfets and the latch nfet, and its gate column."""
    poly = poly_reach(block, parts.inverter_n, parts.inverter_p)
    drain = max(max(strip_offsets(block, device)[1::2]) for device in (parts.inverter_n, parts.inverter_p))
    reset_outer_drain = reset_d - min(strip_offsets(block, parts.reset)[1::2])
    centre = snap_up(max(
        # spacing to its neighbours
        reset_d + half_width(block, parts.reset) + RULES["diff_space"] + half_width(block, parts.inverter_p),
        latch + half_width(block, parts.latch_n) + RULES["diff_space"] + half_width(block, parts.inverter_n),
        reset_d + poly_reach(block, parts.reset) + RULES["poly_space"] + poly,
        latch + poly_reach(block, parts.latch_n, parts.latch_p) + RULES["poly_space"] + poly,
        # clear of d's riser and tracks
        d_riser + 2 * CLEARANCE + drain,
        d_riser + TRACK_ENDS_APART + max(strip_offsets(block, parts.inverter_n)[0::2]),
        reset_outer_drain + TRACK_ENDS_APART + drain))
    return centre, centre - drain - CLEARANCE


def input_columns(row, name):
    """Where BL and BLB, da and db, and tail cross the ring on met2.

    Inside the ring the input pair mirrors A onto B about its horizontal centre line, so every met2
    wire that crosses the ring spans it from side to side. da and db rise over the source strips
    between the A and B units, which lie as near to A as to B. The tail drops run over the outer
    strips beside the quiet dummies, because the strip between the B units lies next to B's gates only.
    """
    bitline = -row.placed.pads("top")[1].center[0]
    riser = -row.strips[3].center[0]
    tail_drop = -row.strips[0].center[0]
    if not (MET2_PITCH - 1e-9 <= riser <= bitline - MET2_PITCH + 1e-9 and tail_drop - bitline >= MET2_PITCH - 1e-9):
        raise QuireError(f"{name}: the input pair's fingers are too short for da, db and tail to pass its units")
    return bitline, riser, tail_drop


# Tail, bitlines and kickback-cancelling pair

def draw_tail(block, device, row, ring, rows, columns):
    """The tail device under the ring, with its drops from the input pair. Returns the height of its
    gate strap, where SAE lands.

    Its gates are strapped below, away from the ring, and its sources rise to the ring (VSS), so that
    only quiet metal faces the input pair.
    """
    placed = block.place(device, 0.0, rows.tail_top - block.probe(device).diff.top)
    layout.label_fingers(block, placed, "MT")
    bar = layout.strap(block, [placed], "bottom")
    span = max(-bar.left, bar.right)
    block.rect("li1", -span, bar.bottom, span, bar.top)
    gate = bar.center[1]
    block.mcon(0.0, gate, horizontal=False)
    block.via(0.0, gate, horizontal=False)

    # Tracks, and sources to the ring
    sources, drains = layout.strips_from(placed, "left")
    ground = rows.tail_top - layout.EDGE_TRACK
    tail = ground - layout.TRACK_PITCH
    layout.track(block, tail, [strip.center[0] for strip in drains], reach=(-columns.tail_drop, columns.tail_drop))
    layout.track(block, ground, [strip.center[0] for strip in sources])
    for strip in sources:
        layout.vertical(block, "met1", strip.center[0], ground, ring.bottom + layout.RING_TAP / 2)

    # Tail drops
    for x in (-columns.tail_drop, columns.tail_drop):
        block.via(x, row.tracks_y["tail"], horizontal=False)
        block.via(x, tail, horizontal=False)
        layout.vertical(block, "met2", x, tail, ring.top)
    return gate


def tie_ring_to_ground_bar(block, ring, rows):
    for x in (ring.left + layout.RING_TAP / 2, ring.right - layout.RING_TAP / 2):
        block.rect("met1", x - layout.RING_MET1 / 2, rows.ground_bar, x + layout.RING_MET1 / 2,
                   ring.bottom + layout.RING_TAP / 2)


def draw_bitlines(block, row, ring, rows):
    """BL and BLB from the input pair's gate bars to the lower edge."""
    for pad, net in ((row.placed.pads("top")[1], "BL"), (row.placed.pads("bottom")[-2], "BLB")):
        x, y = pad.center
        block.via(x, y, horizontal=False)
        layout.vertical(block, "met2", x, rows.lower_edge, ring.top)
        block.label("met2_label", net, x, rows.lower_edge + LABEL_RISE)


def draw_kickback_pair(block, device, rows, columns, name):
    """MKA and MKB under the bitlines.

    Each device sits under its own bitline, mirrored, so that BL and BLB each cross one device and its
    gate stack drops straight from the bitline. Both devices' strips join one SAE track that crosses
    the axis, where SAE comes down on met2. One nsdm spans both, since for the widest sizings the
    generated implants come closer than their spacing.
    """
    probe = block.probe(device)
    centre = snap_up(max(columns.bitline, half_width(block, device) + RULES["diff_space"] / 2))
    sae_track = layout.snap(rows.comp_top - probe.diff.height / 2)
    strips = []
    for sign, device_name in ((-1, "MKA"), (1, "MKB")):
        placed = block.place(device, sign * centre, rows.comp_top - probe.diff.top, mirror=sign > 0)
        layout.label_fingers(block, placed, device_name)
        bar = layout.strap(block, [placed], "bottom")
        x = sign * columns.bitline
        if not bar.left + RULES["mcon_size"] / 2 <= x <= bar.right - RULES["mcon_size"] / 2:
            raise QuireError(f"{name}: {device_name}'s gate strap does not reach under its bitline")
        block.mcon(x, bar.center[1], horizontal=False)
        block.via(x, bar.center[1], horizontal=False)
        strips += [strip.center[0] for strip in placed.strips]
    layout.track(block, sae_track, strips)
    block.via(0.0, sae_track)

    # Implant
    side = centre + half_width(block, device) + RULES["implant_enclose"]
    block.rect("nsdm", -side, rows.comp_bottom - RULES["implant_enclose"], side,
               rows.comp_top + RULES["implant_enclose"])


def draw_input_risers(block, row, ring, rows, columns):
    """da and db from the input pair's drain tracks up to the latch nfets' source track."""
    for sign, net in ((-1, "da"), (1, "db")):
        x = sign * columns.input_riser
        block.via(x, row.tracks_y[net], horizontal=False)
        block.via(x, rows.nfet_source, horizontal=False)
        layout.vertical(block, "met2", x, ring.bottom, rows.nfet_source + VIA_PAD_END)


# Latch halves

def draw_half(block, parts, entry, rows, columns):
    """One half's latch, reset pfets and output inverter. Returns the height of its reset gates' strap."""
    half = place_half(block, parts, entry, rows, columns)
    draw_gate_columns(block, half, rows, columns)
    draw_drains(block, half, rows)
    draw_cross_coupling(block, half, rows, columns)
    draw_d_to_far_reset(block, half, rows, columns)
    draw_inverter_ground(block, half, rows)
    draw_supply(block, half, rows)
    return draw_reset_gates(block, half, columns)


def place_on_row(block, device, sign, x, y, side):
    """Place a device at sign * x with its top or bottom diffusion edge on y, mirrored in the right half."""
    probe = block.probe(device)
    edge = probe.diff.top if side == "top" else probe.diff.bottom
    return block.place(device, sign * x, y - edge, mirror=sign > 0)


def place_half(block, parts, entry, rows, columns):
    sign = entry["sign"]
    latch = (place_on_row(block, parts.latch_n, sign, columns.latch, rows.nfet_top, "top"),
             place_on_row(block, parts.latch_p, sign, columns.latch, rows.pfet_bottom, "bottom"))
    inverter = (place_on_row(block, parts.inverter_n, sign, columns.inverter, rows.nfet_top, "top"),
                place_on_row(block, parts.inverter_p, sign, columns.inverter, rows.pfet_bottom, "bottom"))
    reset_q = place_on_row(block, parts.reset, sign, columns.reset_q, rows.pfet_bottom, "bottom")
    reset_d = place_on_row(block, parts.reset, sign, columns.reset_d, rows.pfet_bottom, "bottom")
    for placed, device_name in zip(latch + inverter + (reset_q, reset_d),
                                   entry["latch"] + entry["inverter"] + entry["reset"]):
        layout.label_fingers(block, placed, device_name)
    return Half(entry, latch, inverter, reset_q, reset_d)


def draw_gate_columns(block, half, rows, columns):
    """The latch's and the inverter's gate plates, each contacted to a met1 column through both
    cross-coupling levels, with a via on one of them."""
    lower, upper = rows.levels
    half_cut = RULES["mcon_size"] / 2
    for pair, distance, level in ((half.latch, GATE_COLUMN, 1 - half.entry["crossing"]),
                                  (half.inverter, columns.inverter_gate, 0)):
        bar = layout.gate_plate(block, *pair)
        x = half.sign * distance
        block.rect("li1", min(bar.left, x - half_cut), bar.bottom, max(bar.right, x + half_cut), bar.top)
        block.mcon(x, bar.center[1], horizontal=False)
        layout.vertical(block, "met1", x, min(bar.center[1] - layout.TRACK_END, lower - VIA_PAD_END),
                        upper + VIA_PAD_END)
        block.via(x, rows.levels[level], horizontal=False)


def draw_drains(block, half, rows):
    """The latch's drains with the near reset pfet's (q), and the inverter's (the output), across the gap."""
    for pair, net, extra in ((half.latch, half.entry["q"], half.drains(half.reset_q)),
                             (half.inverter, half.entry["out"], [])):
        lower = half.drains(pair[0])
        layout.track(block, rows.nfet_drain, lower)
        layout.track(block, rows.pfet_drain, half.drains(pair[1]) + extra, reach=lower)
        for x in lower:
            layout.vertical(block, "met1", x, rows.nfet_drain, rows.pfet_drain)
        block.label("met1_label", net, lower[0], (rows.nfet_drain + rows.pfet_drain) / 2)


def draw_cross_coupling(block, half, rows, columns):
    """q on met2 to this half's inverter gate and to the other half's latch gate.

    Both halves run on the lower level from their inverter's gate to their latch drains, so that only
    the short crossing to the other half's gate differs. The jog to the upper level at the innermost
    drain starts the left crossing and is mirrored on the right.
    """
    lower, upper = rows.levels
    drains = half.drains(half.latch[0])
    for x in drains:
        block.via(x, lower, horizontal=False)
    inner, target = drains[-1], -half.sign * GATE_COLUMN
    layout.vertical(block, "met2", inner, lower - HALF_WIRE, upper + HALF_WIRE)
    crossing = half.entry["crossing"]
    horizontal(block, "met2", lower, half.sign * columns.inverter_gate, inner if crossing else target)
    if crossing:
        horizontal(block, "met2", upper, inner, target)


def draw_d_to_far_reset(block, half, rows, columns):
    """d from the latch nfet's sources and the input riser up to the far reset pfet's drains."""
    x = half.sign * columns.d_riser
    layout.track(block, rows.nfet_source, half.sources(half.latch[0]), reach=(x, half.sign * columns.input_riser),
                 net=half.entry["d"])
    layout.track(block, rows.pfet_drain, half.drains(half.reset_d), reach=(x,))
    layout.vertical(block, "met1", x, rows.nfet_source, rows.pfet_drain)


def draw_inverter_ground(block, half, rows):
    ground = half.sources(half.inverter[0])
    layout.track(block, rows.nfet_source, ground)
    layout.vertical(block, "met1", ground[0], rows.ground_bar, rows.nfet_source)


def draw_supply(block, half, rows):
    """The pfets' source track, with risers to the VDD bar and vias to the shield."""
    layout.track(block, rows.pfet_source, half.sources(half.latch[1]) + half.sources(half.reset_q)
                 + half.sources(half.reset_d) + half.sources(half.inverter[1]))
    for x in half.sources(half.latch[1]) + half.sources(half.inverter[1])[:1]:
        layout.vertical(block, "met1", x, rows.pfet_source, rows.supply_bar)
        block.via(x, rows.pfet_source, horizontal=False)


def draw_reset_gates(block, half, columns):
    bar = layout.strap(block, [half.reset_q, half.reset_d], "top")
    block.mcon(half.sign * columns.reset_gate, bar.center[1])
    block.via(half.sign * columns.reset_gate, bar.center[1])
    return bar.center[1]


# SAE, shield, taps and well

def horizontal(block, layer, y, start, end):
    """A wire along y from start to end, its ends flush with the sides of upright via pads there."""
    return block.rect(layer, min(start, end) - HALF_WIRE, y - HALF_WIRE, max(start, end) + HALF_WIRE, y + HALF_WIRE)


def draw_sae(block, ring, rows, columns, tail_gate, reset_gate):
    """SAE from the lower edge to the tail's gates, and round the input pair to the reset gates.

    It climbs on met2 over both sides of the ring, above the ring's VSS met1, and crosses to the axis
    on met1 above the ring, since a wire across the row on the axis lies over B's inner fingers and
    not over A's.
    """
    layout.vertical(block, "met2", 0.0, rows.lower_edge, tail_gate + VIA_PAD_END)
    block.label("met2_label", "SAE", 0.0, rows.lower_edge + LABEL_RISE)
    side = ring.right - layout.RING_TAP / 2
    jog = snap_up(columns.bitline + HALF_WIRE + RULES["met2_space"] + VIA_PAD_END)
    turn = layout.snap(ring.top + ROW_CLEARANCE)
    block.rect("met1", -jog, tail_gate - HALF_WIRE, jog, tail_gate + HALF_WIRE)
    for sign in (-1, 1):
        block.via(sign * jog, tail_gate)
        horizontal(block, "met2", tail_gate, sign * jog, sign * side)
        layout.vertical(block, "met2", sign * side, tail_gate - HALF_WIRE, turn + VIA_PAD_END)
        block.via(sign * side, turn, horizontal=False)
    horizontal(block, "met1", turn, -side, side)
    layout.vertical(block, "met1", 0.0, turn - HALF_WIRE, reset_gate + VIA_PAD_END)
    block.via(0.0, reset_gate, horizontal=False)
    end = columns.reset_gate + VIA_PAD_END
    block.rect("met2", -end, reset_gate - HALF_WIRE, end, reset_gate + HALF_WIRE)


def draw_shield(block, rows, columns):
    """A VDD strap on met2 along the pfets' source track.

    Magic couples met2 wires up to 8 um apart. The strap shields SAE's run above the pfets from the
    left half's crossing, which lies nearer to it than the right's.
    """
    block.rect("met2", -columns.inverter, rows.pfet_source - HALF_WIRE, columns.inverter,
               rows.pfet_source + HALF_WIRE)


def draw_tap_bars(block, rows, columns):
    layout.tap_bar(block, "ptap", -columns.edge, columns.edge, rows.ground_bar, "VSS")
    layout.tap_bar(block, "ntap", -columns.edge, columns.edge, rows.supply_bar, "VDD")


def draw_implants_and_well(block, parts, rows, columns):
    """One nsdm over the nfet row, one psdm over the pfet row, and the nwell from the pfets to the VDD bar."""
    enclose = RULES["implant_enclose"]
    nfet_bottom = min(rows.nfet_top - diff_height(block, device) for device in (parts.latch_n, parts.inverter_n))
    nfet_side = columns.inverter + half_width(block, parts.inverter_n) + enclose
    block.rect("nsdm", -nfet_side, nfet_bottom - enclose, nfet_side, rows.nfet_top + enclose)
    pfet_top = max(rows.pfet_bottom + diff_height(block, device)
                   for device in (parts.latch_p, parts.reset, parts.inverter_p))
    pfet_side = columns.inverter + half_width(block, parts.inverter_p) + enclose
    block.rect("psdm", -pfet_side, rows.pfet_bottom - enclose, pfet_side, pfet_top + enclose)
    well = columns.edge + RULES["nwell_enclose_ntap"]
    block.rect("nwell", -well, rows.pfet_bottom - RULES["nwell_enclose_pdiff"], well,
               rows.supply_bar + layout.RING_TAP / 2 + RULES["nwell_enclose_ntap"])


# Schematic

def devices(sizes):
    """The StrongARM latch, drawn top to bottom as it is stacked: pfets, nfet latch, input pair, tail and
    the kickback-cancelling pair."""
    # name, group, symbol, x, y, flip, fingers (None for the group's), terminals D G S B
    table = [
        ("MRC", "reset", PFET, -900, -360, 0, None, ("da", "SAE", "VDD", "VDD")),
        ("MRA", "reset", PFET, -640, -360, 0, None, ("qa", "SAE", "VDD", "VDD")),
        ("MPA", "latch_p", PFET, -260, -360, 0, None, ("qa", "qb", "VDD", "VDD")),
        ("MPB", "latch_p", PFET, 260, -360, 1, None, ("qb", "qa", "VDD", "VDD")),
        ("MRB", "reset", PFET, 640, -360, 1, None, ("qb", "SAE", "VDD", "VDD")),
        ("MRD", "reset", PFET, 900, -360, 1, None, ("db", "SAE", "VDD", "VDD")),
        ("MNA", "latch_n", NFET, -260, -120, 0, None, ("qa", "qb", "da", "VSS")),
        ("MNB", "latch_n", NFET, 260, -120, 1, None, ("qb", "qa", "db", "VSS")),
        ("MDL", "input", NFET, -700, 120, 0, 1, ("tail", "VSS", "tail", "VSS")),
        ("MA1", "input", NFET, -420, 120, 0, 2, ("da", "BL", "tail", "VSS")),
        ("MB1", "input", NFET, -140, 120, 0, 2, ("db", "BLB", "tail", "VSS")),
        ("MB2", "input", NFET, 140, 120, 1, 2, ("db", "BLB", "tail", "VSS")),
        ("MA2", "input", NFET, 420, 120, 1, 2, ("da", "BL", "tail", "VSS")),
        ("MDR", "input", NFET, 700, 120, 1, 1, ("tail", "VSS", "tail", "VSS")),
        ("MT", "tail", NFET, 0, 360, 0, None, ("tail", "SAE", "VSS", "VSS")),
        ("MKA", "comp", NFET, -420, 600, 0, None, ("SAE", "BL", "SAE", "VSS")),
        ("MKB", "comp", NFET, 420, 600, 1, None, ("SAE", "BLB", "SAE", "VSS")),
        ("MIPA", "inverter_p", PFET, -1300, -240, 0, None, ("OUT", "qa", "VDD", "VDD")),
        ("MINA", "inverter_n", NFET, -1300, 0, 0, None, ("OUT", "qa", "VSS", "VSS")),
        ("MIPB", "inverter_p", PFET, 1300, -240, 1, None, ("OUTB", "qb", "VDD", "VDD")),
        ("MINB", "inverter_n", NFET, 1300, 0, 1, None, ("OUTB", "qb", "VSS", "VSS")),
    ]
    found = []
    for name, group, symbol, x, y, flip, fingers, nets in table:
        size = sizes[group]
        fingers = size["fingers"] if fingers is None else fingers
        found.append(schematic.Device(name, symbol, x, y, flip, round(fingers * size["w"], 6), size["l"], fingers,
                                      dict(zip("DGSB", nets))))
    return found


SCHEMATIC = schematic.Cell(
    read=sizing.resolve_senseamp,
    ports=(Port("BL", "ipin", "left"), Port("BLB", "ipin", "left"), Port("SAE", "ipin", "bottom"),
           Port("OUT", "opin", "right"), Port("OUTB", "opin", "right"), Port("VDD", "iopin", "top"),
           Port("VSS", "iopin", "bottom")),
    devices=devices,
    notes=("StrongARM sense amplifier: OUT rises when BL is above BLB",
           "Input pair MA1 MB1 MB2 MA2 in ABBA order; dummies MDL and MDR sit on tail with their gates on VSS",
           "Reset pfets MRA to MRD hold qa, qb, da and db at VDD while SAE is low",
           "Kickback-cancelling pair MKA and MKB: gates on BL and BLB, drain and source on SAE"),
    title_at=(-1400, -640),
    ports_at=(-1700, -360),
)
