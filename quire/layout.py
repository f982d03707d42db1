"""Layout helpers on klayout.db: device placement, wires, contacts and labels."""

import math
import os
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from quire import magic, pdk, sizing

DBU = 0.001
RULES = pdk.RULES
DIFF_ENCLOSE_LICON = 0.04


def to_dbu(value):
    return int(round(value / DBU))


@dataclass
class Box:
    """A rectangle in um."""

    left: float
    bottom: float
    right: float
    top: float

    @classmethod
    def of(cls, box):
        return cls(box.left * DBU, box.bottom * DBU, box.right * DBU, box.top * DBU)

    @property
    def center(self):
        return ((self.left + self.right) / 2, (self.bottom + self.top) / 2)

    @property
    def width(self):
        return self.right - self.left

    @property
    def height(self):
        return self.top - self.bottom

    def moved(self, dx, dy):
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def mirrored(self, axis):
        return Box(2 * axis - self.right, self.bottom, 2 * axis - self.left, self.top)


class Placed:
    """A device placed by translation, with its terminal shapes in the parent's um."""

    def __init__(self, device, shapes, dx, dy):
        self.device = device
        self.dx = dx
        self.dy = dy
        self._shapes = shapes

    def boxes(self, layer):
        return [box.moved(self.dx, self.dy) for box in self._shapes.get(layer, [])]

    def one(self, layer):
        boxes = self.boxes(layer)
        if len(boxes) != 1:
            raise pdk.QuireError(f"{self.device.name}: expected one {layer} shape, found {len(boxes)}")
        return boxes[0]

    @property
    def diff(self):
        return self.one("tap" if self.device.kind in magic.TAP_KINDS else "diff")

    def _strips(self):
        diff = self.diff
        strips = [box for box in self.boxes("li1") if box.bottom < diff.top and box.top > diff.bottom]
        return sorted(strips, key=lambda box: box.left)

    @property
    def left(self):
        """The source or drain strip on the left of the gate."""
        return self._strips()[0]

    @property
    def right(self):
        return self._strips()[-1]

    @property
    def gate(self):
        """The gate contact's li1 pad."""
        diff = self.diff
        pads = [box for box in self.boxes("li1") if box.top <= diff.bottom or box.bottom >= diff.top]
        if len(pads) != 1:
            raise pdk.QuireError(f"{self.device.name}: expected one gate pad, found {len(pads)}")
        return pads[0]

    # Multi-finger devices

    @property
    def gates(self):
        """The poly fingers across the diffusion, left to right."""
        diff = self.diff
        return sorted((box for box in self.boxes("poly") if box.bottom < diff.bottom and box.top > diff.top),
                      key=lambda box: box.left)

    @property
    def strips(self):
        """The source and drain strips, left to right."""
        return self._strips()

    def pads(self, side):
        """The gate contact pads above ('top') or below ('bottom') the diffusion, left to right."""
        diff = self.diff
        if side == "top":
            pads = [box for box in self.boxes("li1") if box.bottom >= diff.top]
        else:
            pads = [box for box in self.boxes("li1") if box.top <= diff.bottom]
        return sorted(pads, key=lambda box: box.left)


class Block:
    """One top cell with the devices it places."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(name)
        self.name = name
        self._device_shapes = {}
        self._layers = {key: self.layout.layer(*value) for key, value in pdk.LAYERS.items()}

    def layer(self, name):
        return self._layers[name]

    def load_devices(self, devices, folder=None):
        paths = magic.draw(devices, folder)
        layer_names = {value: key for key, value in pdk.LAYERS.items()}
        for device in set(devices):
            if device.name in self._device_shapes:
                continue
            self.layout.read(str(paths[device.name]))
            cell = self.layout.cell(device.name)
            if cell is None:
                raise pdk.QuireError(f"{paths[device.name]} holds no cell {device.name}")
            shapes = {}
            for index in self.layout.layer_indexes():
                info = self.layout.get_info(index)
                name = layer_names.get((info.layer, info.datatype))
                if name is None:
                    continue
                for shape in cell.shapes(index).each():
                    shapes.setdefault(name, []).append(Box.of(shape.bbox()))
            self._device_shapes[device.name] = shapes
            if device.kind in magic.MOS_KINDS:
                self._fit(device)
        self._layers = {key: self.layout.layer(*value) for key, value in pdk.LAYERS.items()}

    def _fit(self, device):
        """Make a generated transistor's gate exactly the asked W and L, or refuse it.

        Magic's generator centres the device on its origin, so a width or length of an odd number of
        5 nm steps comes out 5 nm larger. We trim that step off the diffusion's edge on the gate
        contact's side and off the gate's left edge, then check the size and the contacts' enclosure.
        """
        shapes = self._device_shapes[device.name]
        diff = Placed(device, shapes, 0.0, 0.0).diff
        gates = [box for box in shapes.get("poly", []) if box.bottom < diff.bottom and box.top > diff.top]
        if len(gates) != device.nf:
            raise pdk.QuireError(f"{device.name}: expected {device.nf} gate across the diffusion, found {len(gates)}")
        extra_w = round(diff.height - device.w, 6)
        extra_l = round(gates[0].width - device.l, 6)
        step = sizing.GRID

        if abs(extra_w - step) < 1e-6:
            if device.topc:
                trimmed = Box(diff.left, diff.bottom, diff.right, diff.top - step)
            else:
                trimmed = Box(diff.left, diff.bottom + step, diff.right, diff.top)
            self._replace(device, "diff", diff, trimmed)
            diff = trimmed
        if abs(extra_l - step) < 1e-6 and device.nf == 1:
            self._replace(device, "poly", gates[0], Box(gates[0].left + step, gates[0].bottom,
                                                         gates[0].right, gates[0].top))

        # Whatever the generator drew, the device must now be the one asked for
        diff = Placed(device, shapes, 0.0, 0.0).diff
        gates = [box for box in shapes.get("poly", []) if box.bottom < diff.bottom and box.top > diff.top]
        if abs(diff.height - device.w) > 1e-6 or any(abs(gate.width - device.l) > 1e-6 for gate in gates):
            raise pdk.QuireError(f"{device.kind} W = {device.w} L = {device.l} um came out of Magic as "
                                 f"W = {diff.height:.3f} L = {gates[0].width:.3f} um")
        cuts = [box for box in shapes.get("licon", []) if box.bottom > diff.bottom - 1e-6 and box.top < diff.top + 1e-6]
        if any(min(cut.bottom - diff.bottom, diff.top - cut.top) < DIFF_ENCLOSE_LICON - 1e-6 for cut in cuts):
            raise pdk.QuireError(f"{device.kind} W = {device.w} um: its contacts sit too close to the diffusion's edge")

    def _find(self, device, layer, old):
        """The device cell's shapes of a layer, and its one box at old."""
        shapes = self.layout.cell(device.name).shapes(self.layer(layer))
        target = db.Box(to_dbu(old.left), to_dbu(old.bottom), to_dbu(old.right), to_dbu(old.top))
        found = [shape for shape in shapes.each() if shape.is_box() and shape.box == target]
        if len(found) != 1:
            raise pdk.QuireError(f"{device.name}: expected one {layer} box at {old}, found {len(found)}")
        return shapes, found[0]

    def _replace(self, device, layer, old, new):
        shapes, shape = self._find(device, layer, old)
        shapes.replace(shape, db.Box(to_dbu(new.left), to_dbu(new.bottom), to_dbu(new.right), to_dbu(new.top)))
        boxes = self._device_shapes[device.name][layer]
        boxes[boxes.index(old)] = new

    def drop(self, device, layer):
        """Remove a layer from a device cell, where the block draws that layer whole."""
        cell = self.layout.cell(device.name)
        cell.shapes(self.layer(layer)).clear()
        self._device_shapes[device.name].pop(layer, None)

    def probe(self, device):
        """The device's shapes as if placed at the origin."""
        return Placed(device, self._device_shapes[device.name], 0.0, 0.0)

    def reshape(self, device, layer, old, new=None):
        """Replace one box of a device cell by another, or remove it, for every placement of the device."""
        if new is None:
            shapes, shape = self._find(device, layer, old)
            shapes.erase(shape)
            self._device_shapes[device.name][layer].remove(old)
        else:
            self._replace(device, layer, old, new)

    def place(self, device, dx, dy, mirror=False, turned=False):
        """Place a device by translation, mirrored about its vertical axis, or turned by 180 degrees."""
        cell = self.layout.cell(device.name)
        shapes = self._device_shapes[device.name]
        if turned:
            trans = db.Trans(db.Trans.R180, to_dbu(dx), to_dbu(dy))
            shapes = {layer: [Box(-box.right, -box.top, -box.left, -box.bottom) for box in boxes]
                      for layer, boxes in shapes.items()}
        elif mirror:
            trans = db.Trans(db.Trans.M90, to_dbu(dx), to_dbu(dy))
            shapes = {layer: [box.mirrored(0.0) for box in boxes] for layer, boxes in shapes.items()}
        else:
            trans = db.Trans(to_dbu(dx), to_dbu(dy))
        self.top.insert(db.CellInstArray(cell.cell_index(), trans))
        return Placed(device, shapes, dx, dy)

    # Shapes

    def rect(self, layer, left, bottom, right, top):
        if right - left < 1e-6 or top - bottom < 1e-6:
            raise pdk.QuireError(f"{self.name}: empty {layer} box {left:.3f} {bottom:.3f} {right:.3f} {top:.3f}")
        self.top.shapes(self.layer(layer)).insert(
            db.Box(to_dbu(left), to_dbu(bottom), to_dbu(right), to_dbu(top)))
        return Box(left, bottom, right, top)

    def box(self, layer, box):
        return self.rect(layer, box.left, box.bottom, box.right, box.top)

    def label(self, layer, text, x, y):
        self.top.shapes(self.layer(layer)).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def _pad(self, layer, x, y, side, end, horizontal):
        if horizontal:
            return self.rect(layer, x - end, y - side, x + end, y + side)
        return self.rect(layer, x - side, y - end, x + side, y + end)

    def cut(self, layer, x, y):
        """A square contact or via cut of the kit's size, centred at (x, y)."""
        size = RULES[f"{layer}_size"]
        self.rect(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def mcon(self, x, y, horizontal=True):
        """An li1 to met1 contact centred at (x, y), with a met1 pad of legal area."""
        half = RULES["mcon_size"] / 2
        self.cut("mcon", x, y)
        # Widened by 0.03 um on the sides so that the pad meets the 0.083 um2 minimum area
        side = half + RULES["met1_enclose_mcon"] + 0.03
        return self._pad("met1", x, y, side, half + RULES["met1_enclose_mcon_end"], horizontal)

    def via(self, x, y, horizontal=True):
        """A met1 to met2 via centred at (x, y), with pads on both metals."""
        half = RULES["via_size"] / 2
        self.cut("via", x, y)
        side = half + RULES["met1_enclose_via"]
        end = half + RULES["met1_enclose_via_end"]
        self._pad("met1", x, y, side, end, horizontal)
        return self._pad("met2", x, y, side, end, horizontal)

    def turn(self, height):
        """Turn everything drawn so far by 270 degrees, so that (x, y) goes to (y, height - x)."""
        self.top.transform(db.Trans(db.Trans.R270, 0, to_dbu(height)))

    def write(self, path):
        """Write the GDS beside path and rename it into place, so that no reader sees half a file."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        writing = path.with_name(f".{path.stem}.writing{path.suffix}")
        self.layout.write(str(writing))
        os.replace(writing, path)
        return path


# Primitives

TRACK = 0.23        # a met1 track over a row of mcon cuts, 0.03 um each side
TRACK_END = 0.145   # from the last cut's centre to the track's end, 0.06 um past the cut
TRACK_PITCH = 0.45
RING_TAP = 0.41     # a licon cut with 0.12 um of tap on each side
RING_LI1 = 0.33
RING_MET1 = 0.29
GRID = sizing.GRID


def snap(value):
    return round(round(value / GRID) * GRID, 6)


def snap_up(value):
    return math.ceil(round(value / GRID, 6)) * GRID


def snap_down(value):
    return math.floor(round(value / GRID, 6)) * GRID


def grown(box, by):
    return Box(box.left - by, box.bottom - by, box.right + by, box.top + by)


def spread(start, end, pitch):
    """Cut centres from start to end, both included, at least pitch apart and on the grid."""
    count = int((end - start) // (pitch + GRID)) + 1
    if count == 1:
        return [snap((start + end) / 2)]
    # Measured from the middle, so that a row centred on x = 0 rounds alike on both sides
    middle, step = (start + end) / 2, (end - start) / (count - 1)
    return [snap(middle + (index - (count - 1) / 2) * step) for index in range(count)]


def pitch(layer):
    return RULES[f"{layer}_size"] + RULES[f"{layer}_space"]


def frame(block, layer, centre, width):
    """A closed rectangular ring of one layer, width wide, on the centre line of the box centre."""
    half = width / 2
    outer = grown(centre, half)
    inner = grown(centre, -half)
    block.rect(layer, outer.left, outer.bottom, outer.right, inner.bottom)
    block.rect(layer, outer.left, inner.top, outer.right, outer.top)
    block.rect(layer, outer.left, inner.bottom, inner.left, inner.top)
    block.rect(layer, inner.right, inner.bottom, outer.right, inner.top)


def contacts_along(block, layer, x0, y0, x1, y1, skip_ends=False):
    """A line of cuts from (x0, y0) to (x1, y1), horizontal or vertical."""
    if abs(y1 - y0) < 1e-9:
        points = [(x, y0) for x in spread(x0, x1, pitch(layer))]
    else:
        points = [(x0, y) for y in spread(y0, y1, pitch(layer))]
    if skip_ends:
        points = points[1:-1]
    for x, y in points:
        block.cut(layer, x, y)


def extent(block, layers=("diff", "tap", "poly", "li1", "met1", "met2")):
    """The bounding box of what the block holds so far on some layers."""
    box = db.Box()
    for layer in layers:
        box += db.Region(block.top.begin_shapes_rec(block.layer(layer))).bbox()
    return Box.of(box)


RING_CLEARANCE = 0.25


def ring_hole(block):
    """The hole of a guard ring around what the block holds, clear of its wiring, diffusion and implants."""
    clear = [grown(extent(block), RING_CLEARANCE),
             grown(extent(block, ("diff",)), RULES["diff_space"]),
             grown(extent(block, ("nsdm", "psdm")), RULES["implant_enclose"] + 0.005)]
    return Box(snap(min(box.left for box in clear) - GRID),
               snap(min(box.bottom for box in clear) - GRID),
               snap(max(box.right for box in clear) + GRID),
               snap(max(box.top for box in clear) + GRID))


def guard_ring(block, kind, hole, net):
    """A closed, contacted p-tap or n-tap ring around the box hole; the n-tap ring brings its nwell.

    The ring carries tap with its implant, licon cuts on every side, an li1 ring, mcon cuts on every
    side and a met1 ring, labelled net. Returns the ring's outer box.
    """
    if kind not in magic.TAP_KINDS:
        raise pdk.QuireError(f"a guard ring is of ptap or ntap, not {kind!r}")
    outer = grown(hole, RING_TAP)
    centre = grown(hole, RING_TAP / 2)
    frame(block, "tap", centre, RING_TAP)
    frame(block, "psdm" if kind == "ptap" else "nsdm", centre, RING_TAP + 2 * RULES["implant_enclose"])
    frame(block, "li1", centre, RING_LI1)
    frame(block, "met1", centre, RING_MET1)

    # Cuts: whole sides along top and bottom, the sides between them
    for layer in ("licon", "mcon"):
        for y in (centre.bottom, centre.top):
            contacts_along(block, layer, centre.left, y, centre.right, y)
        for x in (centre.left, centre.right):
            contacts_along(block, layer, x, centre.bottom, x, centre.top, skip_ends=True)

    if kind == "ntap":
        block.box("nwell", grown(outer, RULES["nwell_enclose_ntap"]))
    block.label("met1_label", net, (centre.left + centre.right) / 2, centre.bottom)
    return outer


def tap_line(block, kind, tap, net):
    """A straight contacted tap, the box tap one ring width across, with the stack of one side of a
    guard ring: its implant, li1 and met1, and licon and mcon cuts along its middle. Returns the implant.
    """
    if kind not in magic.TAP_KINDS:
        raise pdk.QuireError(f"a tap is of ptap or ntap, not {kind!r}")
    block.box("tap", tap)
    implant = block.box("psdm" if kind == "ptap" else "nsdm", grown(tap, RULES["implant_enclose"]))
    block.box("li1", grown(tap, -(RING_TAP - RING_LI1) / 2))
    block.box("met1", grown(tap, -(RING_TAP - RING_MET1) / 2))
    x, y = tap.center
    if tap.width >= tap.height:
        ends = (tap.left + RING_TAP / 2, y, tap.right - RING_TAP / 2, y)
    else:
        ends = (x, tap.bottom + RING_TAP / 2, x, tap.top - RING_TAP / 2)
    for layer in ("licon", "mcon"):
        contacts_along(block, layer, *ends)
    block.label("met1_label", net, x, y)
    return implant


def tap_strip_columns(x, well_side="left"):
    """The centres of a tap strip's p-tap column (at x) and n-tap column, as tap_strip draws them."""
    if well_side not in ("left", "right"):
        raise pdk.QuireError(f"a tap strip's well lies left or right of its p-tap, not {well_side!r}")
    well_enclose = max(RULES["nwell_enclose_ntap"], (RULES["nwell_width"] - RING_TAP) / 2)
    apart = RING_TAP + well_enclose + RULES["tap_diff_space"]
    return {"ptap": x, "ntap": snap(x - apart if well_side == "left" else x + apart)}


def tap_strip(block, x, bottom, top, ground="VSS", supply="VDD", well_side="left"):
    """A contacted p-tap column centred at x with an n-tap column in its nwell beside it, to its left
    unless well_side says right.

    Each column is the stack of one side of a guard ring. Returns the box of both columns with their
    implants and well.
    """
    well_enclose = max(RULES["nwell_enclose_ntap"], (RULES["nwell_width"] - RING_TAP) / 2)
    columns = tap_strip_columns(x, well_side)
    for kind, centre_x in columns.items():
        tap_line(block, kind, Box(centre_x - RING_TAP / 2, bottom, centre_x + RING_TAP / 2, top),
                 ground if kind == "ptap" else supply)
    well = block.box("nwell", grown(Box(columns["ntap"] - RING_TAP / 2, bottom, columns["ntap"] + RING_TAP / 2, top),
                                    well_enclose))
    implant = RULES["implant_enclose"]
    if well_side == "left":
        return Box(well.left, bottom - implant, x + RING_TAP / 2 + implant, top + implant)
    return Box(x - RING_TAP / 2 - implant, bottom - implant, well.right, top + implant)


class Row:
    """A row of fingers drawn as one generated device: two fingers per unit with the drain strip in the
    middle, sources between units, and a dummy finger at each end whose outer strip sits on the source
    net. The dummies' gates are tied to that strip unless dummy_gate names another net."""

    def __init__(self, block, kind, w, l, units, dummies, source, bottom_pads=False, dummy_gate=None, folder=None):
        self.block = block
        self.units = list(units)
        self.source = source
        self.bottom_pads = bottom_pads
        self.dummy_gate = dummy_gate
        device = magic.Device(kind, w, l, nf=2 * len(self.units) + 2, topc=True, botc=bottom_pads)
        block.load_devices([device], folder)
        self.placed = block.place(device, 0.0, 0.0)
        self.strips = self.placed.strips
        self.gates = self.placed.gates
        if len(self.strips) != len(self.gates) + 1:
            raise pdk.QuireError(f"{block.name}: row of {len(self.gates)} fingers has {len(self.strips)} strips")

        # Nets of the strips and names of the fingers
        self.strip_nets = [source]
        self.finger_names = [dummies[0]]
        for name, drain in self.units:
            self.strip_nets += [source, drain]
            self.finger_names += [name, name]
        self.strip_nets += [source, source]
        self.finger_names.append(dummies[1])

        for gate, name in zip(self.gates, self.finger_names):
            block.label("text", name, *gate.center)

        # Dummy gates to the outer strips, on li1 at every gate contact they have
        for side in self.pad_sides() if dummy_gate is None else ():
            for finger, strip in ((0, self.strips[0]), (-1, self.strips[-1])):
                pad = self.placed.pads(side)[finger]
                if side == "top":
                    block.rect("li1", strip.left, strip.top - 0.05, strip.right, pad.top)
                else:
                    block.rect("li1", strip.left, pad.bottom, strip.right, strip.bottom + 0.05)
                block.rect("li1", min(strip.left, pad.left), pad.bottom, max(strip.right, pad.right), pad.top)

    @property
    def diff(self):
        return self.placed.diff

    def unit_fingers(self, name_or_drain):
        """Indices of the fingers of every unit with this name or drain net."""
        return [1 + 2 * index + half for index, (name, drain) in enumerate(self.units)
                if name_or_drain in (name, drain) for half in (0, 1)]

    def tracks(self, nets):
        """met1 tracks across the diffusion, top to bottom, each with an mcon on every strip of its net.

        Every track spans the whole row, so that matched nets see equal lengths. Returns net -> y.
        """
        diff = self.diff
        middle = (diff.bottom + diff.top) / 2
        first = (len(nets) - 1) / 2 * TRACK_PITCH
        places = {net: snap(middle + first - index * TRACK_PITCH) for index, net in enumerate(nets)}
        if first + RULES["mcon_size"] / 2 > diff.height / 2 - 0.06 + 1e-9:
            raise pdk.QuireError(f"{self.block.name}: {len(nets)} tracks need a wider finger than {diff.height:.3f} um")
        left = self.strips[0].center[0] - TRACK_END
        right = self.strips[-1].center[0] + TRACK_END
        for net, y in places.items():
            self.block.rect("met1", left, y - TRACK / 2, right, y + TRACK / 2)
            for strip, strip_net in zip(self.strips, self.strip_nets):
                if strip_net == net:
                    self.block.cut("mcon", strip.center[0], y)
            self.block.label("met1_label", net, (left + right) / 2, y)
        self.tracks_y = places
        return places

    def pad_sides(self):
        return ("top", "bottom") if self.bottom_pads else ("top",)

    def tie_dummies(self, ring):
        """Run each dummy gate pad outward on li1 into the li1 of the guard ring whose outer box is ring.

        The row must have been drawn with dummy_gate naming the ring's net, so that the outer strips stay
        on the source.
        """
        if self.dummy_gate is None:
            raise pdk.QuireError(f"{self.block.name}: the row's dummies are tied to {self.source} already")
        centre = grown(ring, -RING_TAP / 2)
        if not (centre.left < self.diff.left and self.diff.right < centre.right):
            raise pdk.QuireError(f"{self.block.name}: the ring does not lie around the row")
        for side in self.pad_sides():
            pads = self.placed.pads(side)
            for pad, outer in ((pads[0], centre.left), (pads[-1], centre.right)):
                self.block.rect("li1", min(pad.left, outer), pad.bottom, max(pad.right, outer), pad.top)

    def gate_bar(self, fingers, side, net, layer="met1"):
        """Join the pads of some fingers on one side with a bar across every unit finger.

        A met1 bar takes an mcon on each joined pad and passes over the others; an li1 bar joins every
        pad under it, so it is used only where all unit fingers share the gate.
        """
        pads = self.placed.pads(side)
        first, last = pads[1], pads[-2]
        y = first.center[1]
        if layer == "met1":
            for finger in fingers:
                self.block.cut("mcon", pads[finger].center[0], y)
            bar = self.block.rect("met1", first.center[0] - TRACK_END, y - TRACK / 2,
                                  last.center[0] + TRACK_END, y + TRACK / 2)
        else:
            bar = self.block.rect("li1", first.left, first.bottom, last.right, first.top)
        self.block.label(f"{layer}_label", net, *bar.center)
        return bar


def abba_pair(block, kind, w, l, names=("MA1", "MB1", "MB2", "MA2"), dummies=("MDL", "MDR"),
              gates=("GA", "GB"), drains=("DA", "DB"), source="TAIL", dummy_gate=None, folder=None):
    """A common-centroid pair in the order A B B A on one diffusion, with a dummy finger at each end.

    A's gates are joined above the row and B's below, on met1 bars of equal length; the drains and the
    source run on met1 tracks across the whole row, A's drain above the source and B's below. The
    dummies' gates sit on the source, or are left for Row.tie_dummies when dummy_gate names a net.
    """
    drain_of = {names[0]: drains[0], names[3]: drains[0], names[1]: drains[1], names[2]: drains[1]}
    row = Row(block, kind, w, l, [(name, drain_of[name]) for name in names], dummies, source,
              bottom_pads=True, dummy_gate=dummy_gate, folder=folder)
    row.tracks([drains[0], source, drains[1]])
    row.gate_bar(row.unit_fingers(drains[0]), "top", gates[0])
    row.gate_bar(row.unit_fingers(drains[1]), "bottom", gates[1])
    return row


def current_mirror(block, kind, w, l, reference="MREF", outputs=("MO1", "MO2"), dummies=("MDL", "MDR"),
                   nets=("IREF", "IOUT"), source="VSS", folder=None):
    """A diode-connected reference interdigitated between its outputs, with a dummy finger at each end.

    Every unit finger's gate pad joins one li1 bar, and the reference drain rises into it.
    """
    half = len(outputs) // 2
    units = [(name, nets[1]) for name in outputs[:half]] + [(reference, nets[0])] + \
            [(name, nets[1]) for name in outputs[half:]]
    row = Row(block, kind, w, l, units, dummies, source, folder=folder)
    row.tracks([nets[1], source])
    bar = row.gate_bar([], "top", nets[0], layer="li1")
    for strip, net in zip(row.strips, row.strip_nets):
        if net == nets[0]:
            block.rect("li1", strip.left, strip.top - 0.05, strip.right, bar.bottom + 0.05)
    return row


def cross_pair(block, kind, w, l, names=("MP1", "MP2"), nets=("X", "Y"), source="VDD", folder=None):
    """Two devices whose gates take each other's drain, placed as mirror images about a vertical line.

    The sources face each other in the middle. Each drain leaves outward on met1, rises and crosses
    above the gates to the other device's gate pad, X on met1 and Y on met2 at the same height.
    Returns the two placed devices and the met1 bar that joins their sources.
    """
    device = magic.Device(kind, w, l, topc=True, botc=False)
    block.load_devices([device], folder)
    probe = block.probe(device)

    # The diffusions sit 0.7 um apart, which leaves room for a met1 drop from the source bar between them
    axis = snap(probe.diff.right + 0.35)
    left = block.place(device, 0.0, 0.0)
    right = block.place(device, 2 * axis, 0.0, mirror=True)
    for placed, name in ((left, names[0]), (right, names[1])):
        block.label("text", name, *placed.gates[0].center)

    # Sources joined between the devices
    middle = snap((probe.diff.bottom + probe.diff.top) / 2)
    for strip in (left.right, right.left):
        block.cut("mcon", strip.center[0], middle)
    source_bar = block.rect("met1", left.right.center[0] - TRACK_END, middle - TRACK / 2,
                            right.left.center[0] + TRACK_END, middle + TRACK / 2)

    # Drains out, up and across
    pad_y = left.gate.center[1]
    cross_y = snap(pad_y + 0.6)
    riser_gap = 0.45
    for placed, other, net, sign in ((left, right, nets[0], -1), (right, left, nets[1], 1)):
        strip = placed.left if sign < 0 else placed.right
        x = strip.center[0]
        riser = snap(x + sign * riser_gap)
        block.cut("mcon", x, middle)
        block.rect("met1", min(x, riser) - TRACK_END, middle - TRACK / 2, max(x, riser) + TRACK_END,
                   middle + TRACK / 2)
        target = other.gate.center[0]
        if net == nets[0]:
            block.rect("met1", riser - 0.13, middle, riser + 0.13, cross_y + 0.13)
            block.rect("met1", min(riser, target) - 0.13, cross_y - 0.13, max(riser, target) + 0.13, cross_y + 0.13)
            block.rect("met1", target - 0.13, pad_y, target + 0.13, cross_y)
            block.mcon(target, pad_y, horizontal=False)
            block.label("met1_label", net, riser, cross_y)
        else:
            block.via(riser, middle, horizontal=False)
            block.rect("met2", riser - 0.13, middle, riser + 0.13, cross_y + 0.13)
            block.rect("met2", min(riser, target) - 0.13, cross_y - 0.13, max(riser, target) + 0.13, cross_y + 0.13)
            block.rect("met2", target - 0.13, pad_y, target + 0.13, cross_y)
            block.mcon(target, pad_y, horizontal=False)
            block.via(target, pad_y, horizontal=False)
            block.label("met2_label", net, riser, cross_y)
    return left, right, source_bar


# Multi-finger devices wired on tracks

STRAP_GAP = 0.11    # a poly strap's edge from the diffusion, as the generator leaves under an nfet's pads
EDGE_TRACK = 0.145  # first track's centre from a diffusion edge, its cut 0.06 um inside the diffusion
WIRE = 0.26         # a vertical met1 or met2 wire, as wide as a via's pads


def strips_from(placed, outer):
    """The source and drain strips of a placed device, counted from its outer side ('left' or 'right').

    The outer strip and every second one after it are sources, the others drains.
    """
    strips = placed.strips if outer == "left" else placed.strips[::-1]
    return strips[0::2], strips[1::2]


def track(block, y, cuts, reach=(), net=None):
    """A met1 track at y with an mcon at each x of cuts, spanning them and every x of reach."""
    xs = list(cuts) + list(reach)
    if not xs:
        raise pdk.QuireError(f"{block.name}: a track at y = {y:.3f} um has nothing to join")
    for x in cuts:
        block.cut("mcon", x, y)
    bar = block.rect("met1", min(xs) - TRACK_END, y - TRACK / 2, max(xs) + TRACK_END, y + TRACK / 2)
    if net:
        block.label("met1_label", net, *bar.center)
    return bar


def vertical(block, layer, x, bottom, top):
    return block.rect(layer, x - WIRE / 2, bottom, x + WIRE / 2, top)


def _side_shapes(placed, layer, side):
    diff = placed.diff
    if side == "top":
        return [box for box in placed.boxes(layer) if box.bottom >= diff.top - 1e-6]
    return [box for box in placed.boxes(layer) if box.top <= diff.bottom + 1e-6]


def strap(block, devices, side):
    """Join every gate finger of one or more placed devices on one side with a poly bar.

    The generator contacts short fingers on alternate sides, so the bar runs over the contact pads on
    this side and over the bare finger ends between them. The devices' diffusion edges on that side
    must line up. The pads are joined by an li1 bar and their npc by one npc bar. Returns the li1 bar.
    """
    edges = {round(placed.diff.top if side == "top" else placed.diff.bottom, 6) for placed in devices}
    if len(edges) != 1:
        raise pdk.QuireError(f"{block.name}: a gate strap joins devices whose {side} edges differ")
    edge = edges.pop()
    pads = [box for placed in devices for box in _side_shapes(placed, "poly", side)]
    lines = [box for placed in devices for box in placed.pads(side)]
    npc = [box for placed in devices for box in _side_shapes(placed, "npc", side)]
    if not pads or not lines:
        raise pdk.QuireError(f"{block.name}: {devices[0].device.name} has no gate contact on its {side} side")
    fingers = [gate for placed in devices for gate in placed.gates]
    left = min(box.left for box in pads + fingers)
    right = max(box.right for box in pads + fingers)
    if side == "top":
        block.rect("poly", left, edge + STRAP_GAP, right, max(box.top for box in pads))
    else:
        block.rect("poly", left, min(box.bottom for box in pads), right, edge - STRAP_GAP)
    block.rect("npc", min(box.left for box in npc), min(box.bottom for box in npc),
               max(box.right for box in npc), max(box.top for box in npc))
    return block.rect("li1", min(box.left for box in lines), lines[0].bottom,
                      max(box.right for box in lines), lines[0].top)


def gate_plate(block, lower, upper):
    """Join the gates of a device and of the one above it on one poly plate across the gap between them.

    Both devices must have their gate contacts on the facing sides, on one net. The plate keeps the
    strap's gap from both diffusions and takes in every pad and finger end between them. Returns the
    li1 bar over the lower device's pads.
    """
    pads = _side_shapes(lower, "poly", "top") + _side_shapes(upper, "poly", "bottom")
    fingers = lower.gates + upper.gates
    bottom = lower.diff.top + STRAP_GAP
    top = upper.diff.bottom - STRAP_GAP
    if top - bottom < RULES["poly_space"]:
        raise pdk.QuireError(f"{block.name}: no room for a gate plate between {lower.device.name} and {upper.device.name}")
    block.rect("poly", min(box.left for box in pads + fingers), bottom, max(box.right for box in pads + fingers), top)

    # One npc over both rows of pads, which would otherwise sit closer than the npc spacing
    npc = _side_shapes(lower, "npc", "top") + _side_shapes(upper, "npc", "bottom")
    block.rect("npc", min(box.left for box in npc), min(box.bottom for box in npc),
               max(box.right for box in npc), max(box.top for box in npc))
    lines = lower.pads("top")
    if not lines:
        raise pdk.QuireError(f"{block.name}: {lower.device.name} has no gate contact on its top side")
    return block.rect("li1", lines[0].left, lines[0].bottom, lines[-1].right, lines[0].top)


def label_fingers(block, placed, name):
    """The device's name as text over each of its gate fingers, for the structure check."""
    for gate in placed.gates:
        block.label("text", name, *gate.center)


def tap_bar(block, kind, left, right, y, net):
    """A contacted tap bar centred on y from left to right, with the stack of one side of a guard ring.

    An n-tap bar brings its own nwell. Returns the bar's box with its implant.
    """
    tap = Box(left, y - RING_TAP / 2, right, y + RING_TAP / 2)
    implant = tap_line(block, kind, tap, net)
    if kind == "ntap":
        block.box("nwell", grown(tap, RULES["nwell_enclose_ntap"]))
    return implant


# Array-cell primitives

CELL_PAD_SIDE = 0.135   # poly pad half-width, 0.05 um around its contact (licon.8)
CELL_PAD_END = 0.165    # poly pad half-height, 0.08 um around its contact (licon.8a)
CELL_LI_END = 0.08      # li1 past a contact at its ends (li.5)
CELL_STRIP_END = 0.02   # a generated contact strip's li1 past its diffusion


def cell_tap(block, kind, tap):
    """A small contacted tap of an array cell: the tap, its implant and one licon at its centre.

    The cell draws it whole about the point or edge where its mirrored neighbours share it. Returns
    the implant box.
    """
    if kind not in ("ptap", "ntap"):
        raise pdk.QuireError(f"a tap is of ptap or ntap, not {kind!r}")
    block.box("tap", tap)
    implant = block.box("psdm" if kind == "ptap" else "nsdm", grown(tap, RULES["implant_enclose"]))
    block.cut("licon", *tap.center)
    return implant


def turned_box(box, turned):
    """The image of a box under turned, a map of points that turns the cell by 180 degrees."""
    x0, y0 = turned(box.right, box.top)
    x1, y1 = turned(box.left, box.bottom)
    return Box(x0, y0, x1, y1)


def box_and_image(block, layer, box, turned):
    """A box and its image under turned, for the two halves of a point-symmetric cell."""
    block.box(layer, box)
    block.box(layer, turned_box(box, turned))


def cross_inverters(block, pull_down, pull_up, pad, turned, nodes=("q", "qb")):
    """The cross-coupled pair in its inverter-pair form, as a thin bit cell draws it.

    pull_down and pull_up are one side's devices, in rows that share a poly line, with their drains
    on the right, and turned maps a point to the other side's, turned by 180 degrees about the
    cell's centre. The poly line runs from the pull-down's gate through the pull-up's to a contacted
    pad at pad, above the pull-up. The two drains are joined on li1 and taken over to the image of
    that pad, which sits on the other side's poly line. Everything is drawn again turned, so that
    both storage nodes carry the same wiring. Returns the image of the pad.
    """
    def both(layer, box):
        box_and_image(block, layer, box, turned)

    down_gate, up_gate = pull_down.gates[0], pull_up.gates[0]
    pad_x, pad_y = pad
    half = RULES["licon_size"] / 2

    # Gates: pull-down to pull-up, spanning both where their lengths differ, then on to the pad
    both("poly", Box(min(down_gate.left, up_gate.left), down_gate.top, max(down_gate.right, up_gate.right),
                     up_gate.bottom))
    both("poly", Box(up_gate.left, up_gate.top, up_gate.right, pad_y))
    both("poly", Box(pad_x - CELL_PAD_SIDE, pad_y - CELL_PAD_END, pad_x + CELL_PAD_SIDE, pad_y + CELL_PAD_END))
    block.cut("licon", pad_x, pad_y)
    block.cut("licon", *turned(pad_x, pad_y))

    # Drains joined, then over to the other side's pad
    low_x, low_y = turned(pad_x, pad_y)
    down_drain, up_drain = pull_down.right, pull_up.right
    both("li1", Box(min(down_drain.left, up_drain.left), down_drain.top, max(down_drain.right, up_drain.right),
                    up_drain.bottom))
    both("li1", Box(up_drain.left, pull_up.diff.top - CELL_STRIP_END, low_x + half + CELL_LI_END, low_y + half))
    middle = (down_drain.center[0], (down_drain.top + up_drain.bottom) / 2)
    block.label("li1_label", nodes[0], *middle)
    block.label("li1_label", nodes[1], *turned(*middle))
    return low_x, low_y

