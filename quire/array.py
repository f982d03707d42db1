"""Arrays of one bit cell: the tiled layout and the netlist of its instances."""

from pathlib import Path

import klayout.db as db

from quire import layout, pdk, schematic, sizing, xschem
from quire.pdk import QuireError

CUTS = ("licon", "mcon", "via")
COLUMN_PORTS = ("BL", "BLB")
ROW_PORTS = ("WL",)
GRID_PORTS = ("VDD", "VSS")


def _count(value, what):
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise QuireError(f"an array needs a whole number of {what} from 1 up, got {value!r}")
    return value


def port_name(port, row, column, column_ports=COLUMN_PORTS, row_ports=ROW_PORTS):
    """The array's name for a cell's port in one copy: BL of column 1 is BL1, WL of row 0 is WL0."""
    if port in column_ports:
        return f"{port}{column}"
    if port in row_ports:
        return f"{port}{row}"
    return port


def array_ports(cell_ports, rows, cols, column_ports=COLUMN_PORTS, row_ports=ROW_PORTS, grouped=False):
    """The array's ports: the column ports column by column, then the row ports row by row, then the rest.

    grouped lists each column port as a bus instead (BL0 .. BL7, then BLB0 .. BLB7). The rest keep the
    cell's order and names, one port for the whole array.
    """
    _count(rows, "rows")
    _count(cols, "columns")
    missing = [port for port in (*column_ports, *row_ports) if port not in cell_ports]
    if missing:
        raise QuireError(f"the cell has no port {missing[0]} (ports: {' '.join(cell_ports)})")
    if grouped:
        ports = [f"{port}{column}" for port in column_ports for column in range(cols)]
    else:
        ports = [f"{port}{column}" for column in range(cols) for port in column_ports]
    ports += [f"{port}{row}" for row in range(rows) for port in row_ports]
    ports += [port for port in cell_ports if port not in column_ports and port not in row_ports]
    return ports


# Layout

def _edges(boundary):
    """The boundary's edges as (name, axis, position, low, high) in database units."""
    return (("left", "x", boundary.left, boundary.bottom, boundary.top),
            ("right", "x", boundary.right, boundary.bottom, boundary.top),
            ("bottom", "y", boundary.bottom, boundary.left, boundary.right),
            ("top", "y", boundary.top, boundary.left, boundary.right))


def _check_shared_cuts(name, unit, layers, boundary):
    """Refuse a cut that crosses or touches a boundary edge without being centred on it.

    A cut centred on an edge maps onto itself in the copy mirrored about that edge.
    """
    for cut_layer in CUTS:
        for shape in unit.shapes(layers[cut_layer]).each():
            box = shape.bbox()
            for edge, axis, position, low, high in _edges(boundary):
                if axis == "x":
                    across, along, centre2 = (box.left, box.right), (box.bottom, box.top), box.left + box.right
                else:
                    across, along, centre2 = (box.bottom, box.top), (box.left, box.right), box.bottom + box.top
                touches = across[0] <= position <= across[1] and along[0] <= high and along[1] >= low
                if touches and centre2 != 2 * position:
                    offset = round((centre2 / 2 - position) * layout.DBU, 4)
                    x, y = (round(value, 4) for value in layout.Box.of(box).center)
                    raise QuireError(
                        f"{name}: the {cut_layer} cut at ({x:g}, {y:g}) um crosses the boundary's {edge} edge "
                        f"{axis} = {position * layout.DBU:g} um with its centre {offset:+g} um off it; "
                        f"a shared cut must sit centred on the edge")


def _copy_trans(row, column, pitch_x, pitch_y, origin):
    """The transformation that puts a copy's boundary on its place, mirrored in odd columns and rows."""
    flip_x, flip_y = column % 2 == 1, row % 2 == 1
    if flip_x:
        dx = (column + 1) * pitch_x + origin.x
    else:
        dx = column * pitch_x - origin.x
    if flip_y:
        dy = (row + 1) * pitch_y + origin.y
    else:
        dy = row * pitch_y - origin.y
    rotation = {(False, False): db.Trans.R0, (True, False): db.Trans.M90,
                (False, True): db.Trans.M0, (True, True): db.Trans.R180}[flip_x, flip_y]
    return db.Trans(rotation, dx, dy)


def tile(cell, rows, cols, name=None, column_ports=COLUMN_PORTS, row_ports=ROW_PORTS, grid_ports=GRID_PORTS,
         strips=False):
    """A new flat layout.Block of rows x cols copies of cell, named name (default CELL_ROWSxCOLS).

    The pitch is the box of the one rectangle on the boundary layer in cell's top cell; column c spans
    [c * px, (c + 1) * px] and row r [r * py, (r + 1) * py], odd columns and rows mirrored about the edge
    they share with the one before. Every cut (licon, mcon, via) that crosses or touches a boundary edge
    must be centred on it; cuts that land on each other are kept once.

    The cell's port labels give way to the array's: a column port gets its column's index (BL0, BLB1),
    a row port its row's (WL0) and a grid port keeps its name (VDD, VSS), each at the cell's label as it
    lies in one copy of the column or row. Every other text gets the copy's instance name in front
    (xr0c1_q), so that no two nets of the array share a name. The boundary of each copy gives way to one
    for the whole array.

    With strips, edge_strips closes the left and right edges with tap strips that join the grid
    ports' rails, the first grid port the supply and the second the ground.
    """
    rows = _count(rows, "rows")
    cols = _count(cols, "columns")
    name = sizing.check_name(name if name is not None else f"{cell.name}_{rows}x{cols}")
    block = layout.Block(name)
    layers = {key: block.layer(key) for key in pdk.LAYERS}

    # The pitch, from the cell's own boundary
    boundaries = [shape for shape in cell.top.shapes(cell.layer("boundary")).each() if not shape.is_text()]
    if len(boundaries) != 1:
        found = "no" if not boundaries else f"{len(boundaries)}"
        raise QuireError(f"{cell.name} has {found} boundary rectangles on {pdk.LAYERS['boundary'][0]}/"
                         f"{pdk.LAYERS['boundary'][1]}; the tiler takes the pitch from exactly one")
    if not (boundaries[0].is_box() or (boundaries[0].is_polygon() and boundaries[0].polygon.is_box())):
        raise QuireError(f"{cell.name}: its boundary is not a rectangle")
    boundary = boundaries[0].bbox()
    pitch_x, pitch_y = boundary.width(), boundary.height()

    # The cell, flat, in the new layout
    unit = block.layout.create_cell(f"{name}__unit")
    unit.copy_tree(cell.top)
    unit.flatten(True)
    unit.shapes(layers["boundary"]).clear()
    _check_shared_cuts(cell.name, unit, layers, boundary)

    # Port labels apart from the rest
    port_names = (*column_ports, *row_ports, *grid_ports)
    labels = {port: [] for port in port_names}
    for index in block.layout.layer_indexes():
        shapes = unit.shapes(index)
        found = [shape for shape in shapes.each() if shape.is_text() and shape.text.string in labels]
        for shape in found:
            labels[shape.text.string].append((index, db.Text(shape.text)))
        for shape in found:
            shapes.erase(shape)
    missing = [port for port, found in labels.items() if not found]
    if missing:
        raise QuireError(f"{cell.name} has no label for its port {missing[0]}")

    # The copies, each shape once
    for row in range(rows):
        for column in range(cols):
            trans = _copy_trans(row, column, pitch_x, pitch_y, boundary.p1)
            for index in block.layout.layer_indexes():
                target = block.top.shapes(index)
                for shape in unit.shapes(index).each():
                    if shape.is_text():
                        text = shape.text.transformed(trans)
                        text.string = f"xr{row}c{column}_{text.string}"
                        target.insert(text)
                    else:
                        target.insert(shape, trans)
    unit.delete()
    _drop_repeats(block)

    # The array's ports, at the cell's labels in one copy of their column or row
    for port in port_names:
        for index, text in labels[port]:
            if port in column_ports:
                places = [(0, column) for column in range(cols)]
            elif port in row_ports:
                places = [(row, 0) for row in range(rows)]
            else:
                places = [(0, 0)]
            for row, column in places:
                at = text.transformed(_copy_trans(row, column, pitch_x, pitch_y, boundary.p1)).trans.disp
                label = db.Text(port_name(port, row, column, column_ports, row_ports), db.Trans(at))
                label.size = text.size
                block.top.shapes(index).insert(label)

    if strips:
        supply, ground = grid_ports
        rails = []
        for port in grid_ports:
            for index, text in labels[port]:
                for row in range(rows):
                    at = text.transformed(_copy_trans(row, 0, pitch_x, pitch_y, boundary.p1)).trans.disp
                    rails.append((port, index, at.y))
        edge_strips(block, _rails(block, rails, cols * pitch_x), cols * pitch_x, supply, ground)

    block.top.shapes(layers["boundary"]).insert(db.Box(0, 0, cols * pitch_x, rows * pitch_y))
    return block


# Edge strips

# The strips keep an implant spacing from the edge cells' bounding box, not from their boundary,
# because the cells' whole edge taps and implants stick out past it
STRIP_GAP = max(pdk.RULES["implant_space"], pdk.RULES["diff_space"])
LABEL_LAYERS = {pdk.LAYERS["met2_label"]: "met2", pdk.LAYERS["met1_label"]: "met1", pdk.LAYERS["li1_label"]: "li1"}


def _rails(block, labels, width):
    """(net, bottom, top) in um of each grid rail that labels name, as (net, label layer, y in dbu).

    A rail is a met2 box that crosses the array's left edge at its label's height; the same rail must
    reach the right edge, so that both strips join every row.
    """
    met2 = block.layer("met2")
    rails = set()
    for net, index, y in labels:
        info = block.layout.get_info(index)
        layer = LABEL_LAYERS.get((info.layer, info.datatype))
        if layer is None:
            continue
        if layer != "met2":
            raise QuireError(f"the cell's {net} label lies on {layer}; edge strips join only met2 rails")
        found = []
        for edge in (0, width):
            boxes = [shape.bbox() for shape in block.top.shapes(met2).each()
                     if not shape.is_text() and shape.bbox().contains(db.Point(edge, y))
                     and (shape.bbox().left == edge or shape.bbox().right == edge)]
            if not boxes:
                raise QuireError(f"no {net} rail on met2 reaches the array's "
                                 f"{'left' if edge == 0 else 'right'} edge at y = {y * layout.DBU:g} um")
            found.append(min(boxes, key=lambda box: box.height()))
        if found[0].bottom != found[1].bottom or found[0].top != found[1].top:
            raise QuireError(f"the {net} rail at y = {y * layout.DBU:g} um ends at different heights on the two edges")
        rails.add((net, found[0].bottom * layout.DBU, found[0].top * layout.DBU))
    if not rails:
        raise QuireError("the cell labels no grid port on met2, so the edge strips have no rail to join")
    return sorted(rails, key=lambda rail: rail[1])


def edge_strips(block, rails, width, supply="VDD", ground="VSS"):
    """Tap strips beside the left and right edges of an array width um wide, and each rail carried over
    on met2 to a via on its strip column: the ground on the p-tap, the supply on the n-tap farther out.
    """
    extent = block.top.bbox()
    left, bottom, right, top = (value * layout.DBU for value in (extent.left, extent.bottom, extent.right, extent.top))
    implant = pdk.RULES["implant_enclose"]
    via_half = pdk.RULES["via_size"] / 2
    enclosure_end = pdk.RULES["met2_enclose_via_end"]
    least = pdk.RULES["via_size"] + 2 * pdk.RULES["met2_enclose_via"]
    bottom, top = layout.snap_down(bottom), layout.snap_up(top)
    sides = (("left", layout.snap_down(left - STRIP_GAP - implant - layout.RING_TAP / 2), 0.0, -1),
             ("right", layout.snap_up(right + STRIP_GAP + implant + layout.RING_TAP / 2), width * layout.DBU, 1))
    for side, x, edge, outward in sides:
        layout.tap_strip(block, x, bottom, top, ground, supply, well_side=side)
        columns = layout.tap_strip_columns(x, side)
        for net, rail_bottom, rail_top in rails:
            if rail_top - rail_bottom < least - 1e-6:
                raise QuireError(f"the {net} rail is {rail_top - rail_bottom:.3f} um high, less than a via's "
                                 f"{least:.3f} um with its met2 enclosure")
            column = columns["ntap" if net == supply else "ptap"] if net in (supply, ground) else None
            if column is None:
                raise QuireError(f"{net} is neither the supply {supply} nor the ground {ground}")
            far = column + outward * (via_half + enclosure_end)
            block.rect("met2", min(far, edge), rail_bottom, max(far, edge), rail_top)
            block.cut("via", column, (rail_bottom + rail_top) / 2)


def _drop_repeats(block):
    """Erase every shape that repeats another on its layer, as shared cuts and taps of neighbours do."""
    for index in block.layout.layer_indexes():
        shapes = block.top.shapes(index)
        seen = set()
        repeats = []
        for shape in shapes.each():
            key = str(shape)
            if key in seen:
                repeats.append(shape)
            seen.add(key)
        for shape in repeats:
            shapes.erase(shape)


# Netlist

def netlist(cell, cell_ports, rows, cols, name=None, column_ports=COLUMN_PORTS, row_ports=ROW_PORTS, source=None,
            grouped=False):
    """SPICE text of .subckt NAME with one X line per copy of the subcircuit cell, which it does not hold.

    cell_ports is the cell's port order; copy (r, c) is xr{r}c{c} with each port on its array net,
    as port_name names it. The ports are array_ports'. source says where the cell's sizing came from.
    """
    name = sizing.check_name(name if name is not None else f"{cell}_{rows}x{cols}")
    ports = array_ports(cell_ports, rows, cols, column_ports, row_ports, grouped)
    origin = f"{rows} x {cols} copies of {cell}" + (f" ({source})" if source else "")
    lines = [f"* Generated by quire.array from {origin}; the subcircuit {cell} comes from its own netlist.",
             f".subckt {name} {' '.join(ports)}"]
    for row in range(rows):
        for column in range(cols):
            pins = " ".join(port_name(port, row, column, column_ports, row_ports) for port in cell_ports)
            lines.append(f"xr{row}c{column} {pins} {cell}")
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"


def write_netlist(path, cell, cell_ports, rows, cols, name=None, column_ports=COLUMN_PORTS, row_ports=ROW_PORTS,
                  source=None, grouped=False):
    """Write netlist()'s text to path, check it as quire checks xschem's netlists, and return the full path."""
    path = Path(path).resolve()
    name = name if name is not None else path.stem

    # A stale netlist must not pass for a new one
    if path.exists():
        path.unlink()
    text = netlist(cell, cell_ports, rows, cols, name, column_ports, row_ports, source, grouped)
    xschem.check_netlist(text, name, array_ports(cell_ports, rows, cols, column_ports, row_ports, grouped),
                         rows * cols, name=path.name)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


# Small arrays that prove a cell tiles, as blocks

class Tile:
    """rows x cols copies of a bit cell, with the cell's sizing and its column and row ports."""

    def __init__(self, name, module, cell, rows, cols, column_ports, row_ports, strips=False, grouped=False):
        self.name, self.module, self.cell = name, module, cell
        self.rows, self.cols = rows, cols
        self.column_ports, self.row_ports = column_ports, row_ports
        self.strips, self.grouped = strips, grouped
        self.cell_ports = tuple(port.name for port in module.SCHEMATIC.ports)
        ports = array_ports(self.cell_ports, rows, cols, column_ports, row_ports, grouped)
        # The cell's pin kinds and sides, for the ports of the array that stand for them
        kinds = {port.name: port for port in module.SCHEMATIC.ports}
        pins = [kinds[port.rstrip("0123456789")] for port in ports]
        self.SCHEMATIC = schematic.Cell(
            read=self.read,
            ports=tuple(schematic.Port(port, pin.kind, pin.side) for port, pin in zip(ports, pins)),
            devices=self._no_views,
            notes=(f"{rows} x {cols} copies of {cell}",),
            title_at=(0, 0),
            ports_at=(0, 0),
        )

    def read(self, cell, design=None):
        """The tile's sizing is its cell's: designs/CELL.toml, a sizing file of the cell, or a table."""
        return sizing.resolve(self.cell, design)

    def draw(self, sizes, name=None, devices_folder=None):
        drawn = self.module.draw(sizes, self.cell, devices_folder)
        return tile(drawn, self.rows, self.cols, name or self.name, self.column_ports, self.row_ports,
                    strips=self.strips)

    def write_netlist(self, cell, design=None, out_dir=None, name=None):
        """Write NAME.spice (default build/netlist/TILE.spice) from quire.array and return its path."""
        _, source = self.read(cell, design)
        name = sizing.check_name(name if name is not None else cell)
        out_dir = Path(out_dir) if out_dir is not None else pdk.BUILD / "netlist"
        return write_netlist(out_dir / f"{name}.spice", self.cell, self.cell_ports, self.rows, self.cols,
                             name, self.column_ports, self.row_ports, source=f"sized by {source}",
                             grouped=self.grouped)

    def _no_views(self, sizes):
        raise QuireError(f"{self.name} has no xschem views; quire netlist writes its netlist through quire.array")
