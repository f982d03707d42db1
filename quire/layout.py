"""Layout helpers on klayout.db: device placement, wires, contacts and labels."""

from dataclasses import dataclass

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

    @property
    def gate_contact(self):
        pad = self.gate
        cuts = [box for box in self.boxes("licon") if box.left >= pad.left - 1e-6 and box.right <= pad.right + 1e-6
                and box.bottom >= pad.bottom - 1e-6 and box.top <= pad.top + 1e-6]
        return cuts[0]

    @property
    def li1(self):
        return self.one("li1")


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

    def _replace(self, device, layer, old, new):
        cell = self.layout.cell(device.name)
        shapes = cell.shapes(self.layer(layer))
        target = db.Box(to_dbu(old.left), to_dbu(old.bottom), to_dbu(old.right), to_dbu(old.top))
        found = [shape for shape in shapes.each() if shape.is_box() and shape.box == target]
        if len(found) != 1:
            raise pdk.QuireError(f"{device.name}: expected one {layer} box at {old}, found {len(found)}")
        shapes.replace(found[0], db.Box(to_dbu(new.left), to_dbu(new.bottom), to_dbu(new.right), to_dbu(new.top)))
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

    def place(self, device, dx, dy, mirror=False):
        cell = self.layout.cell(device.name)
        shapes = self._device_shapes[device.name]
        if mirror:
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

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path
