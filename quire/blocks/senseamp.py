"""The StrongARM sense amplifier."""

from quire import layout, pdk, schematic, sizing
from quire.layout import ring_hole, snap_down, snap_up
from quire.magic import Device
from quire.pdk import QuireError
from quire.schematic import NFET, PFET, Port


# Layout

ROW_CLEARANCE = 0.3   # from a row's outermost shapes to the ring or tap bar beside it
LATCH_GAP = 1.0       # from the nfet row's top edge to the pfet row's bottom edge
GATE_COLUMN = 0.42    # each latch half's gate column from the axis, clear of the SAE wire on it
# From a vertical wire's centre to a neighbouring mcon's centre on met1: the mcon pad or track end,
# the met1 spacing and the wire's half width
CLEARANCE = layout.TRACK_END + pdk.RULES["met1_space"] + layout.WIRE / 2


# Device names and nets of the two halves, and the met2 level on which each crosses to the other
HALVES = (
    {"sign": -1, "outer": "left", "q": "qa", "d": "da", "out": "OUT", "crossing": 1,
     "latch": ("MNA", "MPA"), "inverter": ("MINA", "MIPA"), "reset": ("MRA", "MRC")},
    {"sign": 1, "outer": "right", "q": "qb", "d": "db", "out": "OUTB", "crossing": 0,
     "latch": ("MNB", "MPB"), "inverter": ("MINB", "MIPB"), "reset": ("MRB", "MRD")},
)


def draw(sizes, name="senseamp", devices_folder=None):
    """The StrongARM sense amplifier, its two halves mirror images about x = 0.

    From the bottom: the kickback-cancelling pair, the VSS tap bar, the tail device, the ABBA input pair
    inside its p-tap ring, the nfet latch, then the pfet latch and the reset pfets under the VDD tap bar.
    Each half holds the latch inverter (MNA under MPA) with its reset pfets beside the pfet, and the
    output inverter outside them.
    """
    rules = pdk.RULES

    # Room for a source and a drain track
    least = 2 * layout.EDGE_TRACK + layout.TRACK_PITCH
    for group in ("tail", "latch_n", "latch_p", "reset", "inverter_n", "inverter_p"):
        if sizes[group]["w"] < least - 1e-9:
            raise QuireError(f"{name}: {group}.w = {sizes[group]['w']} um is too narrow for a source and a "
                             f"drain track, at least {least:.2f} um")

    def device(group, kind, side):
        size = sizes[group]
        return Device(kind, size["w"], size["l"], nf=size["fingers"], topc=side == "top", botc=side == "bottom")

    block = layout.Block(name)
    tail = device("tail", "nfet", "bottom")
    latch_n, latch_p = device("latch_n", "nfet", "top"), device("latch_p", "pfet", "bottom")
    inverter_n, inverter_p = device("inverter_n", "nfet", "top"), device("inverter_p", "pfet", "bottom")
    reset = device("reset", "pfet", "top")
    comp = device("comp", "nfet", "bottom")
    block.load_devices([tail, latch_n, latch_p, inverter_n, inverter_p, reset, comp], devices_folder)

    # One nwell over the pfet row, since each generated well would reach into the nfet row
    for pfet in (latch_p, inverter_p, reset):
        block.drop(pfet, "nwell")

    def probe(dev):
        return block.probe(dev)

    def offsets(dev):
        return [strip.center[0] for strip in probe(dev).strips]

    def half_width(dev):
        return probe(dev).diff.width / 2

    def poly_reach(*devs):
        return max(max(-box.left, box.right) for dev in devs for box in probe(dev).boxes("poly"))

    def reach(dev, side):
        shapes = [box for layer in ("poly", "li1", "npc") for box in probe(dev).boxes(layer)]
        if side == "top":
            return max(box.top for box in shapes) - probe(dev).diff.top
        return probe(dev).diff.bottom - min(box.bottom for box in shapes)

    # Input pair and ring
    size = sizes["input"]
    row = layout.abba_pair(block, "nfet", size["w"], size["l"], gates=("BL", "BLB"), drains=("da", "db"),
                           source="tail", dummy_gate="VSS", folder=devices_folder)
    ring = layout.guard_ring(block, "ptap", ring_hole(block), "VSS")

    # The dummies sit beside A's outer fingers only, so their gates go to the quiet ring rather than to
    # tail, which falls when SAE fires and would otherwise pull BL more than BLB.
    row.tie_dummies(ring)

    # Rows, nfets top-aligned and pfets bottom-aligned
    n_top = snap_up(ring.top + ROW_CLEARANCE + max(probe(dev).diff.height + reach(dev, "bottom")
                                                   for dev in (latch_n, inverter_n)))
    p_bottom = round(n_top + LATCH_GAP, 6)
    tail_top = snap_down(ring.bottom - ROW_CLEARANCE - reach(tail, "top"))
    n_drain, n_source = n_top - layout.EDGE_TRACK, n_top - layout.EDGE_TRACK - layout.TRACK_PITCH
    p_drain, p_source = p_bottom + layout.EDGE_TRACK, p_bottom + layout.EDGE_TRACK + layout.TRACK_PITCH
    ground_bar = snap_down(tail_top - probe(tail).diff.height - reach(tail, "bottom") - ROW_CLEARANCE
                           - layout.RING_TAP / 2)
    pfet_top = max(p_bottom + probe(dev).diff.height + reach(dev, "top") for dev in (latch_p, reset, inverter_p))
    supply_bar = snap_up(pfet_top + ROW_CLEARANCE + layout.RING_TAP / 2)
    comp_top = snap_down(ground_bar - layout.RING_TAP / 2 - ROW_CLEARANCE - reach(comp, "top"))
    comp_bottom = comp_top - probe(comp).diff.height
    bottom_edge = snap_down(comp_bottom - reach(comp, "bottom") - ROW_CLEARANCE)

    # Cross-coupling levels in the gap
    pad = probe(latch_n).pads("top")[0]
    levels = (layout.snap(n_top + pad.center[1] - probe(latch_n).diff.top),)
    levels += (round(levels[0] + layout.TRACK_PITCH, 6),)
    if levels[1] + 0.16 + rules["met1_space"] > p_drain - layout.TRACK / 2 + 1e-9:
        raise QuireError(f"{name}: the latch gap of {LATCH_GAP} um has no room for two cross-coupling levels")

    # Columns, as distances from the axis
    latch_x = snap_up(max(max(max(offsets(dev)) + CLEARANCE, max(offsets(dev)[1::2]) + GATE_COLUMN + CLEARANCE)
                          for dev in (latch_n, latch_p)))

    # Reset pfets clear of the latch's gate plate
    reset_q_x = snap_up(max(latch_x + half_width(latch_p) + rules["diff_space"] + half_width(reset),
                            latch_x + poly_reach(latch_n, latch_p) + rules["poly_space"] + poly_reach(reset)))
    reset_d_x = snap_up(reset_q_x + 2 * half_width(reset) + rules["diff_space"])

    # da riser to the far reset pfet
    d_riser = reset_d_x - max(offsets(reset)[1::2])
    outer_drain = latch_x - min(offsets(latch_n)[1::2])
    if d_riser < outer_drain + CLEARANCE:
        reset_d_x = snap_up(reset_d_x + outer_drain + CLEARANCE - d_riser)
        d_riser = reset_d_x - max(offsets(reset)[1::2])
    if d_riser - (reset_q_x - min(offsets(reset)[1::2])) < 2 * layout.TRACK_END + rules["met1_space"] - 1e-9:
        raise QuireError(f"{name}: the drains of the two reset pfets come too close")

    # Reset gate contact between the two reset pfets, snapped up so that both halves round alike
    reset_gate_x = snap_up((reset_q_x + reset_d_x) / 2)

    # Output inverter
    inverter_poly = poly_reach(inverter_n, inverter_p)
    inverter_drain = max(max(offsets(dev)[1::2]) for dev in (inverter_n, inverter_p))
    reset_outer_drain = reset_d_x - min(offsets(reset)[1::2])
    inverter_x = snap_up(max(
        # spacing to its neighbours
        reset_d_x + half_width(reset) + rules["diff_space"] + half_width(inverter_p),
        latch_x + half_width(latch_n) + rules["diff_space"] + half_width(inverter_n),
        reset_d_x + poly_reach(reset) + rules["poly_space"] + inverter_poly,
        latch_x + poly_reach(latch_n, latch_p) + rules["poly_space"] + inverter_poly,
        # clear of da's riser and tracks
        d_riser + 2 * CLEARANCE + inverter_drain,
        d_riser + 2 * layout.TRACK_END + rules["met1_space"] + max(offsets(inverter_n)[0::2]),
        reset_outer_drain + 2 * layout.TRACK_END + rules["met1_space"] + inverter_drain))
    inverter_column = inverter_x - inverter_drain - CLEARANCE
    edge = snap_up(max(inverter_x + max(half_width(inverter_p), half_width(inverter_n)) + rules["nwell_enclose_pdiff"],
                       ring.right) + 0.2)

    # Inside the ring the input pair mirrors A onto B about its horizontal centre line, so every met2
    # wire that crosses the ring spans it from side to side. da and db rise over the source strips
    # between the A and B units, which lie as near to A as to B. The tail drops run over the outer
    # strips beside the quiet dummies, because the strip between the B units lies next to B's gates only.
    wire_pitch = layout.WIRE + rules["met2_space"]
    bitline_x = -row.placed.pads("top")[1].center[0]
    input_riser = -row.strips[3].center[0]
    tail_x = -row.strips[0].center[0]
    if not (wire_pitch - 1e-9 <= input_riser <= bitline_x - wire_pitch + 1e-9
            and tail_x - bitline_x >= wire_pitch - 1e-9):
        raise QuireError(f"{name}: the input pair's fingers are too short for da, db and tail to pass its units")

    # Tail device. Its gates are strapped below, away from the ring, and its sources rise to the ring
    # (VSS), so that only quiet metal faces the input pair.
    mt = block.place(tail, 0.0, tail_top - probe(tail).diff.top)
    layout.label_fingers(block, mt, "MT")
    bar = layout.strap(block, [mt], "bottom")
    span = max(-bar.left, bar.right)
    block.rect("li1", -span, bar.bottom, span, bar.top)
    sae_y = bar.center[1]
    block.mcon(0.0, sae_y, horizontal=False)
    block.via(0.0, sae_y, horizontal=False)
    sources, drains = layout.strips_from(mt, "left")
    ground_y = tail_top - layout.EDGE_TRACK
    tail_y = ground_y - layout.TRACK_PITCH
    layout.track(block, tail_y, [strip.center[0] for strip in drains], reach=(-tail_x, tail_x))
    layout.track(block, ground_y, [strip.center[0] for strip in sources])
    for strip in sources:
        layout.vertical(block, "met1", strip.center[0], ground_y, ring.bottom + layout.RING_TAP / 2)

    # Tail drops
    for x in (-tail_x, tail_x):
        block.via(x, row.tracks_y["tail"], horizontal=False)
        block.via(x, tail_y, horizontal=False)
        layout.vertical(block, "met2", x, tail_y, ring.top)

    # Ring to the ground bar
    for x in (ring.left + layout.RING_TAP / 2, ring.right - layout.RING_TAP / 2):
        block.rect("met1", x - layout.RING_MET1 / 2, ground_bar, x + layout.RING_MET1 / 2,
                   ring.bottom + layout.RING_TAP / 2)

    # Bitlines to the lower edge
    for pad, net in ((row.placed.pads("top")[1], "BL"), (row.placed.pads("bottom")[-2], "BLB")):
        x, y = pad.center
        block.via(x, y, horizontal=False)
        layout.vertical(block, "met2", x, bottom_edge, ring.top)
        block.label("met2_label", net, x, bottom_edge + 0.2)

    # Kickback-cancelling pair. Each device sits under its own bitline, mirrored, so that BL and BLB
    # each cross one device and its gate stack drops straight from the bitline. Both devices' strips
    # join one SAE track that crosses the axis, where SAE comes down on met2. One nsdm spans both,
    # since for the widest sizings the generated implants come closer than their spacing.
    comp_x = snap_up(max(bitline_x, half_width(comp) + rules["diff_space"] / 2))
    sae_track = layout.snap(comp_top - probe(comp).diff.height / 2)
    strips = []
    for sign, device_name in ((-1, "MKA"), (1, "MKB")):
        placed = block.place(comp, sign * comp_x, comp_top - probe(comp).diff.top, mirror=sign > 0)
        layout.label_fingers(block, placed, device_name)
        bar = layout.strap(block, [placed], "bottom")
        x = sign * bitline_x
        if not bar.left + rules["mcon_size"] / 2 <= x <= bar.right - rules["mcon_size"] / 2:
            raise QuireError(f"{name}: {device_name}'s gate strap does not reach under its bitline")
        block.mcon(x, bar.center[1], horizontal=False)
        block.via(x, bar.center[1], horizontal=False)
        strips += [strip.center[0] for strip in placed.strips]
    layout.track(block, sae_track, strips)
    block.via(0.0, sae_track)
    comp_side = comp_x + half_width(comp) + rules["implant_enclose"]
    block.rect("nsdm", -comp_side, comp_bottom - rules["implant_enclose"], comp_side,
               comp_top + rules["implant_enclose"])

    # da and db risers
    for sign, net in ((-1, "da"), (1, "db")):
        x = sign * input_riser
        block.via(x, row.tracks_y[net], horizontal=False)
        block.via(x, n_source, horizontal=False)
        layout.vertical(block, "met2", x, ring.bottom, n_source + 0.16)

    for half in HALVES:
        sign, outer = half["sign"], half["outer"]

        def put(dev, x, y, side):
            edge_y = probe(dev).diff.top if side == "top" else probe(dev).diff.bottom
            return block.place(dev, sign * x, y - edge_y, mirror=sign > 0)

        def sources_of(placed):
            return [strip.center[0] for strip in layout.strips_from(placed, outer)[0]]

        def drains_of(placed):
            return [strip.center[0] for strip in layout.strips_from(placed, outer)[1]]

        latch = (put(latch_n, latch_x, n_top, "top"), put(latch_p, latch_x, p_bottom, "bottom"))
        inverter = (put(inverter_n, inverter_x, n_top, "top"), put(inverter_p, inverter_x, p_bottom, "bottom"))
        reset_q = put(reset, reset_q_x, p_bottom, "bottom")
        reset_d = put(reset, reset_d_x, p_bottom, "bottom")
        for placed, device_name in zip(latch + inverter + (reset_q, reset_d),
                                       half["latch"] + half["inverter"] + half["reset"]):
            layout.label_fingers(block, placed, device_name)

        # Gate plates and their columns
        for column, distance, level in ((latch, GATE_COLUMN, 1 - half["crossing"]), (inverter, inverter_column, 0)):
            bar = layout.gate_plate(block, *column)
            x = sign * distance
            half_cut = rules["mcon_size"] / 2
            block.rect("li1", min(bar.left, x - half_cut), bar.bottom, max(bar.right, x + half_cut), bar.top)
            block.mcon(x, bar.center[1], horizontal=False)
            layout.vertical(block, "met1", x, min(bar.center[1] - 0.145, levels[0] - 0.16), levels[1] + 0.16)
            block.via(x, levels[level], horizontal=False)

        # Drains across the gap
        for column, net, extra in ((latch, half["q"], drains_of(reset_q)), (inverter, half["out"], [])):
            lower = drains_of(column[0])
            layout.track(block, n_drain, lower)
            layout.track(block, p_drain, drains_of(column[1]) + extra, reach=lower)
            for x in lower:
                layout.vertical(block, "met1", x, n_drain, p_drain)
            block.label("met1_label", net, lower[0], (n_drain + p_drain) / 2)

        # Cross-coupling. Both halves run on the lower level from their inverter's gate to their
        # latch drains, so that only the short crossing to the other half's gate differs. The jog to
        # the upper level at the innermost drain starts the left crossing and is mirrored on the right.
        drains = drains_of(latch[0])
        for x in drains:
            block.via(x, levels[0], horizontal=False)
        inner, target = drains[-1], -sign * GATE_COLUMN
        layout.vertical(block, "met2", inner, levels[0] - 0.13, levels[1] + 0.13)
        end = inner if half["crossing"] else target
        block.rect("met2", min(sign * inverter_column, end) - 0.13, levels[0] - 0.13,
                   max(sign * inverter_column, end) + 0.13, levels[0] + 0.13)
        if half["crossing"]:
            block.rect("met2", min(inner, target) - 0.13, levels[1] - 0.13, max(inner, target) + 0.13, levels[1] + 0.13)

        # da to the far reset pfet
        x = sign * d_riser
        layout.track(block, n_source, sources_of(latch[0]), reach=(x, sign * input_riser), net=half["d"])
        layout.track(block, p_drain, drains_of(reset_d), reach=(x,))
        layout.vertical(block, "met1", x, n_source, p_drain)

        # Inverter ground
        ground = sources_of(inverter[0])
        layout.track(block, n_source, ground)
        layout.vertical(block, "met1", ground[0], ground_bar, n_source)

        # Supply track and risers
        layout.track(block, p_source, sources_of(latch[1]) + sources_of(reset_q) + sources_of(reset_d)
                     + sources_of(inverter[1]))
        for x in sources_of(latch[1]) + sources_of(inverter[1])[:1]:
            layout.vertical(block, "met1", x, p_source, supply_bar)
            block.via(x, p_source, horizontal=False)

        # Reset gates
        bar = layout.strap(block, [reset_q, reset_d], "top")
        block.mcon(sign * reset_gate_x, bar.center[1])
        block.via(sign * reset_gate_x, bar.center[1])
    reset_y = bar.center[1]

    # SAE around the input pair. It climbs on met2 over both sides of the ring, above the ring's VSS
    # met1, and crosses to the axis on met1 above the ring, since a wire across the row on the axis
    # lies over B's inner fingers and not over A's.
    layout.vertical(block, "met2", 0.0, bottom_edge, sae_y + 0.16)
    block.label("met2_label", "SAE", 0.0, bottom_edge + 0.2)
    side_x = ring.right - layout.RING_TAP / 2
    jog_x = snap_up(bitline_x + layout.WIRE / 2 + rules["met2_space"] + 0.16)
    turn = layout.snap(ring.top + ROW_CLEARANCE)
    block.rect("met1", -jog_x, sae_y - 0.13, jog_x, sae_y + 0.13)
    for sign in (-1, 1):
        block.via(sign * jog_x, sae_y)
        block.rect("met2", min(sign * jog_x, sign * side_x) - 0.13, sae_y - 0.13,
                   max(sign * jog_x, sign * side_x) + 0.13, sae_y + 0.13)
        layout.vertical(block, "met2", sign * side_x, sae_y - 0.13, turn + 0.16)
        block.via(sign * side_x, turn, horizontal=False)
    block.rect("met1", -side_x - 0.13, turn - 0.13, side_x + 0.13, turn + 0.13)
    layout.vertical(block, "met1", 0.0, turn - 0.13, reset_y + 0.16)
    block.via(0.0, reset_y, horizontal=False)
    reach_x = reset_gate_x + 0.16
    block.rect("met2", -reach_x, reset_y - 0.13, reach_x, reset_y + 0.13)

    # Magic couples met2 wires up to 8 um apart. A VDD strap on the pfet sources shields SAE's run
    # above the pfets from the left half's crossing, which lies nearer to it than the right's.
    block.rect("met2", -inverter_x, p_source - 0.13, inverter_x, p_source + 0.13)

    # Tap bars, implants and well
    layout.tap_bar(block, "ptap", -edge, edge, ground_bar, "VSS")
    layout.tap_bar(block, "ntap", -edge, edge, supply_bar, "VDD")
    enclose = rules["implant_enclose"]
    n_bottom = min(n_top - probe(dev).diff.height for dev in (latch_n, inverter_n))
    n_side = inverter_x + half_width(inverter_n) + enclose
    block.rect("nsdm", -n_side, n_bottom - enclose, n_side, n_top + enclose)
    p_top = max(p_bottom + probe(dev).diff.height for dev in (latch_p, reset, inverter_p))
    p_side = inverter_x + half_width(inverter_p) + enclose
    block.rect("psdm", -p_side, p_bottom - enclose, p_side, p_top + enclose)
    well = edge + rules["nwell_enclose_ntap"]
    block.rect("nwell", -well, p_bottom - rules["nwell_enclose_pdiff"], well,
               supply_bar + layout.RING_TAP / 2 + rules["nwell_enclose_ntap"])
    return block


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
